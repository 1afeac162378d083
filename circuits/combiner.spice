* Peplex combiner: CG and CS baseband outputs averaged, CS polarity swapped
.subckt combiner cgip cgin cgqp cgqn csip csin csqp csqn outip outin outqp outqn vss
* 0.5 kOhm arms: each output sees the two arms in parallel, 250 ohm, whose noise is about a
* tenth of the receiver's baseband share; the arms carry little signal current because
* the two TIA outputs they join move together
* w 2.85 for matching: R(l) = 143 + 114 l at tt
xri1 cgip outip vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xri2 csin outip vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xri3 cgin outin vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xri4 csip outin vss sky130_fd_pr__res_high_po w=2.85 l=3.13

xrq1 cgqp outqp vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xrq2 csqn outqp vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xrq3 cgqn outqn vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xrq4 csqp outqn vss sky130_fd_pr__res_high_po w=2.85 l=3.13
.ends combiner
