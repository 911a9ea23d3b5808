* ENABIS model blocks: cell read current over the range's supplies and write floor against the trip point

* As in the cell DC record, the state is held by a source on a storage node behind a resistor of
* 1 ohm (forcing) or 1e15 ohm (released), so no operating point depends on where the latch settles.

.param vsup={rng > 0.5 ? vddl : vdd}
.csparam supply={rng > 0.5 ? vddl : vdd}
.csparam low_end={rng > 0.5 ? 1.30 : 1.62}
.csparam high_end={rng > 0.5 ? 1.50 : 1.98}

VDD vdd 0 {rng > 0.5 ? vddl : vdd}
VBLS bls 0 {vsup}
RBL bls bl 500
VBLBS blbs 0 {vsup}
RBLB blbs blb 500
VWLS wls 0 {vsup}
RWL wls wl 500
VWALS wals 0 0
RWAL wals wal 500

X1 bl blb wl wal vdd 0 enabis_cell8t

* forcing sources on DNB and DN
VFB fb 0 {vsup}
RFB fb x1.dnb 1
VFD fd 0 0
RFD fd x1.dn 1e15

.control
echo "supply = $&supply"

* read stack at nine supplies, DNB held high so that DN sits where the read leaves it
foreach point 0 1 2 3 4 5 6 7 8
  let level = low_end + $point * (high_end - low_end) / 8
  set level = "$&level"
  alter vdd dc = $level
  alter vbls dc = $level
  alter vblbs dc = $level
  alter vwls dc = $level
  alter vfb dc = $level
  op
  let current = -i(vbls) * 1e6
  let low_node = v(x1.dn)
  if low_node > v(vdd) / 2
    echo "cell: DN at $&low_node V in the read at $level V, the cell lost its state"
    quit 1
  end
  echo "read_supply_$point = $level"
  echo "read_current_$point = $&current"
end

* write floor and write trip point at this supply, WAL stepped from 0 to -0.5 VDD
* BL is low and WL and BLB are at the supply in both. The floor holds DNB low and reads DN; the
* trip point forces DN and finds where DNB crosses it.
alter vdd dc = $&supply
alter vblbs dc = $&supply
alter vwls dc = $&supply
alter vbls dc = 0
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let wal_level = -0.02 * $point * supply
  set wal_level = "$&wal_level"
  alter vwals dc = $wal_level

  alter vfb dc = 0
  alter rfb resistance = 1
  alter rfd resistance = 1e15
  op
  let floor_node = v(x1.dn)
  set floor = "$&floor_node"

  alter rfb resistance = 1e15
  alter rfd resistance = 1
  dc vfd 0 $&supply 0.002
  let gap = v(x1.dnb) - v(x1.dn)
  let trip = -1
  meas dc trip when gap=0 > /dev/null
  if trip < 0
    echo "cell: no write trip point at WAL = $wal_level V"
    quit 1
  end
  echo "wal_$point = $wal_level"
  echo "floor_$point = $floor"
  echo "trip_$point = $&trip"
  if $point = 0
    let unassisted = 0
    if $floor < trip
      let unassisted = 1
    end
    set unassisted = "$&unassisted"
  end
end

* a cell whose floor is under the trip point even with WAL at ground writes without the assist
echo "writes_unassisted = $unassisted"
.endc

.end
