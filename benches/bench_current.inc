* BENCH CURRENT
* A pfet mirror on its own supply gives IREF a compliance, so the pin rises to that supply once the macro opens its path.
vbench bench 0 {vdd}
ireference mirror 0 {iref}
xreference mirror mirror bench bench sky130_fd_pr__pfet_01v8 l=2 w=40 nf=8
xsource pin mirror bench bench sky130_fd_pr__pfet_01v8 l=2 w=40 nf=8
vpin pin iref 0
