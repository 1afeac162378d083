* Peplex combiner: CG and CS baseband outputs averaged, CS polarity swapped
.subckt combiner cgip cgin cgqp cgqn csip csin csqp csqn outip outin outqp outqn vss
* 2 kOhm arms, w 1.41 for matching; R(l) = 278 + 230 l at tt
xri1 cgip outip vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xri2 csin outip vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xri3 cgin outin vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xri4 csip outin vss sky130_fd_pr__res_high_po w=1.41 l=7.48

xrq1 cgqp outqp vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrq2 csqn outqp vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrq3 cgqn outqn vss sky130_fd_pr__res_high_po w=1.41 l=7.48
xrq4 csqp outqn vss sky130_fd_pr__res_high_po w=1.41 l=7.48
.ends combiner
