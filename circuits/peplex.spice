* Peplex receiver front end, top level
.subckt peplex vdd vss rfin replica lo0 lo1 lo2 lo3 cen cis ci4 ci3 ci2 ci1 ci0 cqs cq4 cq3 cq2 cq1 cq0
+ trim3 trim2 trim1 trim0 outip outin outqp outqn tcgp tcgn tcsp tcsn
xbias vdd vss ibn_lnta ibn_canc ibp_canc ibp_tia0 ibp_tia1 ibp_tia2 ibp_tia3 vcm bias

* RF input
xlnta rfin outcg outcs ibn_lnta vdd vss lnta
xcanc replica rfin cen cis ci4 ci3 ci2 ci1 ci0 cqs cq4 cq3 cq2 cq1 cq0 ibp_canc ibn_canc vdd vss canceller

* mixers
xmcg outcg lo0 lo1 lo2 lo3 cgbip cgbin cgbqp cgbqn vdd vss mixer_cg
xmcs outcs lo0 lo1 lo2 lo3 csbip csbin csbqp csbqn vdd vss mixer_cs

* TIAs; the I-path outputs are also the test pins
xtcgi cgbip cgbin tcgp tcgn trim3 trim2 trim1 trim0 vcm ibp_tia0 vdd vss tia_cg
xtcgq cgbqp cgbqn cgqp cgqn trim3 trim2 trim1 trim0 vcm ibp_tia1 vdd vss tia_cg
xtcsi csbip csbin tcsp tcsn vcm ibp_tia2 vdd vss tia_cs
xtcsq csbqp csbqn csqp csqn vcm ibp_tia3 vdd vss tia_cs

xcomb tcgp tcgn cgqp cgqn tcsp tcsn csqp csqn outip outin outqp outqn vss combiner

* estimated wire loads, dropped once a block is drawn and extracted
* RFIN: the route from the pad to the LNTA core and the canceller; the core's own wiring is
* in its extraction
cwrf rfin vss 50f
cwcg outcg vss 30f
cwcs outcs vss 30f
cwlo0 lo0 vss 100f
cwlo1 lo1 vss 100f
cwlo2 lo2 vss 100f
cwlo3 lo3 vss 100f
cwbb1 tcgp vss 30f
cwbb2 tcgn vss 30f
cwbb3 cgqp vss 30f
cwbb4 cgqn vss 30f
cwbb5 tcsp vss 30f
cwbb6 tcsn vss 30f
cwbb7 csqp vss 30f
cwbb8 csqn vss 30f
.ends peplex
