* ENABIS cell DC record: read current, write floor and trip point

* The state is held by a source on a storage node in every analysis, so the cell never rests
* on a false operating point and no supply ramp is needed. Each forcing source sits behind a
* resistor that is set to 1 ohm to force and to 1e15 ohm to release.

VDD vdd 0 {rng > 0.5 ? vddl : vdd}
VBLS bls 0 {rng > 0.5 ? vddl : vdd}
RBL bls bl 500
VBLBS blbs 0 {rng > 0.5 ? vddl : vdd}
RBLB blbs blb 500
VWLS wls 0 {rng > 0.5 ? vddl : vdd}
RWL wls wl 500
VWALS wals 0 0
RWAL wals wal 500

X1 bl blb wl wal vdd 0 enabis_cell8t

* weakest assist the vwal row allows, -0.07 VDD in N and -0.27 VDD in L
VWK weak 0 {(rng > 0.5 ? -0.27 : -0.07) * (rng > 0.5 ? vddl : vdd)}
RWK weak 0 1e6

* forcing sources on DNB and DN
VFB fb 0 {rng > 0.5 ? vddl : vdd}
RFB fb x1.dnb 1
VFD fd 0 0
RFD fd x1.dn 1e15

.control
op
set supply = "$&v(vdd)"
set wal_weak = "$&v(weak)"

* read stack, DN low, BL and WL at the supply, WAL at ground
let read_ua = -i(vbls) * 1e6
set read_ua = "$&read_ua"
set dn_read = "$&v(x1.dn)"

* write floor, DNB held low, BL low, WAL at the weakest assist
alter vfb dc = 0
alter vbls dc = 0
alter vwals dc = $wal_weak
op
set floor = "$&v(x1.dn)"

* trip point of the DN-driven inverter, in hold
alter rfb resistance = 1e15
alter rfd resistance = 1
alter vwls dc = 0
alter vbls dc = $supply
alter vwals dc = 0
dc vfd 0 $supply 0.002
let gap = v(x1.dnb) - v(x1.dn)
let trip = -1
meas dc trip when gap=0 > /dev/null
set trip_hold = "$&trip"

* the same inverter with the wordline up in the write of DN low
alter vwls dc = $supply
alter vbls dc = 0
alter vwals dc = $wal_weak
dc vfd 0 $supply 0.002
let gap = v(x1.dnb) - v(x1.dn)
let trip = -1
meas dc trip when gap=0 > /dev/null
set trip_write = "$&trip"

if $trip_hold < 0 | $trip_write < 0
  echo "cell_dc: no trip point in the sweep"
  quit 1
end
if $dn_read > $trip_hold
  echo "cell_dc: DN at $dn_read V in the read, above the trip point"
  quit 1
end
echo "read_current = $read_ua"
echo "read_low_node = $dn_read"
echo "write_floor = $floor"
echo "trip_point = $trip_hold"
echo "trip_point_write = $trip_write"
.endc

.end
