* assist deck cut down to its clock and transient lines
.param tclk={rng>0.5?5.2e-9:1.6e-9}
.param tedge=100e-12
VDD vdd 0 pwl(0 0 1n {rng > 0.5 ? vddl : vdd})
.tran 20p {60*tclk}
.end
