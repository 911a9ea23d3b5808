* ENABIS sense amplifier offset from a slow input ramp

.param vsup={rng>0.5?vddl:vdd}
.param tsae=3.2e-9
.param thigh=1.6e-9
.param tstart=6e-9
.param cycles=100
.param tend={tstart+cycles*tsae}
.param vcm={vsup-0.03}

* supply ramp with reset held
VDD vdd 0 {rng > 0.5 ? vddl : vdd}
VSS vss 0 0
VRST rst_src 0 pwl(0 0 3n 0 3.1n {rng > 0.5 ? vddl : vdd})
RRST rst_src rst_n 1k

* SAE from a kit buffer, high for one N phase
VSAE sae_src 0 pulse(0 {rng > 0.5 ? vddl : vdd} {tstart-0.05e-9} 100p 100p {thigh-100p} {tsae})
RSAE sae_src sae_in 500
XSAE sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

* BL - BLB from -60 mV to +60 mV, 1.2 mV a decision, both lines at or below VDD
VBL bl_src 0 pwl(0 0 1n {vcm-0.03} {tstart-tsae} {vcm-0.03} {tend} {vcm+0.03})
VBLB blb_src 0 pwl(0 0 1n {vcm+0.03} {tstart-tsae} {vcm+0.03} {tend} {vcm-0.03})
RBL bl_src bl 2k
RBLB blb_src blb 2k
* bitline estimate: 16 access drains, precharge, write driver and 60 um of met2
CBL bl 0 20f
CBLB blb 0 20f

XSA sae rst_n bl blb q vdd vss enabis_sense_amp
XLOAD q vss vss vdd vdd q_n sky130_fd_sc_hd__inv_1

.save v(q) v(sae) v(bl_src) v(blb_src) v(vdd)
.tran 50p {tend+tsae}

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2

* first decision for BL above BLB, found without meas so that only the figure is printed
let qhigh = v(q) gt half
let tflip = vecmin(time + (1 - qhigh))
let saehigh = v(sae) gt half
let tfirst = vecmin(time + (1 - saehigh))
let edge = floor((tflip - tfirst) / 3.2e-9)
let tdecide = tfirst + edge * 3.2e-9

* the ramp rises, so its smallest value from the deciding edge on is the value at that edge
let split = v(bl_src) - v(blb_src)
let offset = vecmin(split + (1 - (time ge tdecide)) * 10) * 1000

* Q must stay high once it has flipped
let after = time gt (tflip + 0.5e-9)
let qfell = vecmax(after * (1 - qhigh))

* No flip, a flip on the first two edges (offset below the window) or a fall of Q after the
* flip prints no figure.
if tflip gt 1e-6
  echo "sense_offset: Q never flipped, offset above the window"
else
  if edge lt 2
    echo "sense_offset: flip on the first edges, offset below the window"
  else
    if qfell gt 0.5
      echo "sense_offset: Q fell after the flip"
    else
      echo "offset = $&offset"
    end
  end
end
.endc

.end
