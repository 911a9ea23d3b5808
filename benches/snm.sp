* ENABIS read SNM, butterfly of the cell under a read

* Each half of the butterfly comes from a DC sweep of one storage node through a 1 ohm forcing
* resistor, while the other node is free. The forcing resistors are swapped between 1 ohm and
* 1e15 ohm for the second sweep, so both halves see the same mismatch sample. The state is set
* by the forcing source in every point, so no supply ramp is needed. scripts/snm.py takes the
* two curves and prints read_snm.

VDD vdd 0 {vdd}
VBLS bls 0 {vdd}
RBL bls bl 500
VBLBS blbs 0 {vdd}
RBLB blbs blb 500
VWLS wls 0 {vdd}
RWL wls wl 500
VWALS wals 0 0
RWAL wals wal 500

X1 bl blb wl wal vdd 0 enabis_cell8t

* forcing sources on DNB and DN
VFB fb 0 0
RFB fb x1.dnb 1
VFD fd 0 0
RFD fd x1.dn 1e15

.control
set wr_vecnames
set wr_singlescale
op
set supply = "$&v(vdd)"

* DN against a forced DNB
dc vfb 0 $supply 0.002
let dnb = v(x1.dnb)
let dn = v(x1.dn)
wrdata snm_a.dat dnb dn

* DNB against a forced DN
alter rfb resistance = 1e15
alter rfd resistance = 1
dc vfd 0 $supply 0.002
let dnb = v(x1.dnb)
let dn = v(x1.dn)
wrdata snm_b.dat dnb dn
.endc

.end
