Peplex TIA loop gains: CG at TRIM 0 and 15 and CS, differential and common mode

.include ../circuits/tia.spice
.include ../circuits/mixer.spice
.include ../circuits/combiner.spice
.include ../circuits/bias.spice
.include ../circuits/lnta_core.spice
.include ../circuits/lnta.spice

* supply, bias, LO phase 0 held on
vsupply vdd 0 {vdd}
xbias vdd 0 ibnl ibnc ibpc ibcgi ibcgq ibcsi ibcsq vcm bias
vlo0 lo0 0 {vdd}
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vtrim trim 0 0

* the LNTA itself, antenna through the board DC block and the pad, and the wire loads of its
* outputs
xlnta rfin rfcg rfcs ibnl vdd 0 lnta
rant antb 0 50
cboard antb rfin 1n
cpad rfin 0 200f
cwcg rfcg 0 30f
cwcs rfcs 0 30f

xmixcg rfcg lo0 lo1 lo2 lo3 inp_cgi inn_cgi inp_cgq inn_cgq vdd 0 mixer_cg
xmixcs rfcs lo0 lo1 lo2 lo3 inp_csi inn_csi inp_csq inn_csq vdd 0 mixer_cs

* TIAs, each opened between its OTA core and everything that the core drives
* The break cuts the differential loop through R_F and the common-mode loop through the
* sense network at one point. vb* carry the voltage injection and ii* the current
* injection, and both are zero at DC, so the operating point is the closed circuit's.
xcgi_core inp_cgi inn_cgi oap_cgi oan_cgi cms_cgi vcm ibcgi vdd 0 tia_core
vbp_cgi outp_cgi oap_cgi dc 0 ac 0
vbn_cgi outn_cgi oan_cgi dc 0 ac 0
iip_cgi 0 oap_cgi dc 0 ac 0
iin_cgi 0 oan_cgi dc 0 ac 0
xcgi_sense outp_cgi outn_cgi cms_cgi 0 tia_sense
xcgi_feedback inp_cgi inn_cgi outp_cgi outn_cgi trim trim trim trim vdd 0 tia_cg_feedback

xcgq_core inp_cgq inn_cgq oap_cgq oan_cgq cms_cgq vcm ibcgq vdd 0 tia_core
vbp_cgq outp_cgq oap_cgq dc 0 ac 0
vbn_cgq outn_cgq oan_cgq dc 0 ac 0
iip_cgq 0 oap_cgq dc 0 ac 0
iin_cgq 0 oan_cgq dc 0 ac 0
xcgq_sense outp_cgq outn_cgq cms_cgq 0 tia_sense
xcgq_feedback inp_cgq inn_cgq outp_cgq outn_cgq trim trim trim trim vdd 0 tia_cg_feedback

xcsi_core inp_csi inn_csi oap_csi oan_csi cms_csi vcm ibcsi vdd 0 tia_core
vbp_csi outp_csi oap_csi dc 0 ac 0
vbn_csi outn_csi oan_csi dc 0 ac 0
iip_csi 0 oap_csi dc 0 ac 0
iin_csi 0 oan_csi dc 0 ac 0
xcsi_sense outp_csi outn_csi cms_csi 0 tia_sense
xcsi_feedback inp_csi inn_csi outp_csi outn_csi 0 tia_cs_feedback

xcsq_core inp_csq inn_csq oap_csq oan_csq cms_csq vcm ibcsq vdd 0 tia_core
vbp_csq outp_csq oap_csq dc 0 ac 0
vbn_csq outn_csq oan_csq dc 0 ac 0
iip_csq 0 oap_csq dc 0 ac 0
iin_csq 0 oan_csq dc 0 ac 0
xcsq_sense outp_csq outn_csq cms_csq 0 tia_sense
xcsq_feedback inp_csq inn_csq outp_csq outn_csq 0 tia_cs_feedback

* combiner, 1 pF pin loads, TCG and TCS test pins on the I TIAs
xcombiner outp_cgi outn_cgi outp_cgq outn_cgq outp_csi outn_csi outp_csq outn_csq
+ outip outin outqp outqn 0 combiner
cpinip outip 0 1p
cpinin outin 0 1p
cpinqp outqp 0 1p
cpinqn outqn 0 1p
cpintcgp outp_cgi 0 1p
cpintcgn outn_cgi 0 1p
cpintcsp outp_csi 0 1p
cpintcsn outn_csi 0 1p

* wire estimates, 30 fF a TIA pin
cwcgi1 inp_cgi 0 30f
cwcgi2 inn_cgi 0 30f
cwcgi3 outp_cgi 0 30f
cwcgi4 outn_cgi 0 30f
cwcgq1 inp_cgq 0 30f
cwcgq2 inn_cgq 0 30f
cwcgq3 outp_cgq 0 30f
cwcgq4 outn_cgq 0 30f
cwcsi1 inp_csi 0 30f
cwcsi2 inn_csi 0 30f
cwcsi3 outp_csi 0 30f
cwcsi4 outn_csi 0 30f
cwcsq1 inp_csq 0 30f
cwcsq2 inn_csq 0 30f
cwcsq3 outp_csq 0 30f
cwcsq4 outn_csq 0 30f

.control
save v(vdd) v(vcm)
+ v(xcgi_core.common) v(xcgq_core.common) v(xcsi_core.common) v(xcsq_core.common)
+ @m.xcsi_core.xmp1.msky130_fd_pr__pfet_01v8[id]
+ v(oap_cgi) v(oan_cgi) v(outp_cgi) v(outn_cgi) i(vbp_cgi) i(vbn_cgi)
+ v(oap_cgq) v(oan_cgq) v(outp_cgq) v(outn_cgq) i(vbp_cgq) i(vbn_cgq)
+ v(oap_csi) v(oan_csi) v(outp_csi) v(outn_csi) i(vbp_csi) i(vbn_csi)
+ v(oap_csq) v(oan_csq) v(outp_csq) v(outn_csq) i(vbp_csq) i(vbn_csq)

* tail headroom and pair current
op
let vsd = v(vdd) - v(xcgi_core.common)
let vsd = min(vsd, v(vdd) - v(xcgq_core.common))
let vsd = min(vsd, v(vdd) - v(xcsi_core.common))
let vsd = min(vsd, v(vdd) - v(xcsq_core.common))
let pair = 1e6*abs(@m.xcsi_core.xmp1.msky130_fd_pr__pfet_01v8[id])
echo "tail_vsd_min_v = $&vsd"
echo "pair_current_ua = $&pair"
echo "output_cm_v = $&v(outp_csi)"

* Margins taken about a second operating point mean nothing, so stop unless every output
* sits within 0.1 V of vcm.
let cm_error = 0
foreach t cgi cgq csi csq
  let cm_error = max(cm_error, abs(v(outp_$t) - v(vcm)))
  let cm_error = max(cm_error, abs(v(outn_$t) - v(vcm)))
end
if cm_error > 0.1
  echo "error: a TIA output is $&cm_error V from vcm at the operating point"
  quit 1
end
let high = v(vdd)
set high = "$&high"

* loop gain by double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
set worst_dm = 1000
set worst_cm = 1000
foreach code 0 15
  if $code = 15
    alter vtrim dc = $high
    set loops = ( cgi cgq )
  else
    set loops = ( cgi cgq csi csq )
  end
  foreach t $loops
    * sign of the n-leg injection: -1 differential, +1 common mode
    foreach sign -1 1
      set vp = "vbp_$t"
      set vn = "vbn_$t"
      set ip = "iip_$t"
      set in = "iin_$t"
      if $sign < 0
        set phase = 180
      else
        set phase = 0
      end

      alter $vp acmag = 1
      alter $vn acmag = 1
      alter $vn acphase = $phase
      ac dec 20 1e4 1e10
      let tv = -(v(oap_$t) + $sign*v(oan_$t))/(v(outp_$t) + $sign*v(outn_$t))
      set vplot = $curplot
      alter $vp acmag = 0
      alter $vn acmag = 0

      alter $ip acmag = 1
      alter $in acmag = 1
      alter $in acphase = $phase
      ac dec 20 1e4 1e10
      let d = i($vp) + $sign*i($vn)
      let ti = -(2 + d)/d
      alter $ip acmag = 0
      alter $in acmag = 0

      let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
      let gain = mag(loop)
      let phase_deg = 180/pi*cph(loop)
      let phase_deg = phase_deg - 360*floor((phase_deg[0] + 180)/360)
      * A failed meas keeps the old value, so the -1 left in place means no crossing.
      let crossing = -1
      meas ac crossing when gain=1 fall=last > /dev/null
      if crossing < 0
        echo "error: no unity-gain crossing for loop $t code $code sign $sign"
        quit 1
      end
      let phase_cross = 1000
      meas ac phase_cross find phase_deg at=crossing > /dev/null
      if phase_cross > 999
        echo "error: no phase at the crossing of loop $t code $code sign $sign"
        quit 1
      end
      let margin = 180 + phase_cross
      let fc = crossing/1e6
      echo "loop $t code $code sign $sign: crossing $&fc MHz margin $&margin deg"
      if $sign < 0
        if margin < $worst_dm
          set worst_dm = "$&margin"
        end
      else
        if margin < $worst_cm
          set worst_cm = "$&margin"
        end
      end
      destroy $vplot
    end
  end
end
echo "dm_phase_margin_deg = $worst_dm"
echo "cm_phase_margin_deg = $worst_cm"
.endc
.end
