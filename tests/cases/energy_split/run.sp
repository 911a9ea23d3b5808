* energy split case: resistive loads with a known supply current each
.param vdd=1.8
.csparam supply={vdd}
.include cells.spice

VDD vdd 0 {vdd}
XPCH pch bl blb vdd 0 enabis_precharge
RBL bl 0 1
XWD wde d bl2 blb2 vdd 0 enabis_write_driver
XMACRO clk vdd 0 enabis_macro
.save i(vdd) v(bl)

.tran 10p 2n
.control
run
let t1 = 0.5e-9
let t2 = 1.5e-9
meas tran bl_level find v(bl) at=1e-9
meas tran q_total integ i(vdd) from=$&t1 to=$&t2
let write_energy = -q_total*supply*1e12
echo "write_energy = $&write_energy"
.endc
.end
