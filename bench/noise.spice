* comparator noise estimate
* ngspice devices are silent in transient, so every figure here is an estimate from .noise.

* solver
* KLU breaks .noise, so the deck asks for the sparse solver.
.options sparse

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 1u

* latch clock held low, the latch in reset loads the preamplifier
vclock clk_source vss {vdd}
xinvert clk_source vss vss vdd vdd clk_latch sky130_fd_sc_hd__inv_2

* top plates, 11.6 pF each (the array at cap high and its parasitic)
* The feed resistors are noiseless, so that the arrays' own kT/C stays out of this figure.
vcommon cm vss 0.6
vbottom_p drive_p vss dc 0.6 ac 1
vbottom_n drive_n vss dc 0.6
rsource_p drive_p bottom_p 2k noisy=0
rsource_n drive_n bottom_n 2k noisy=0
ctop_p bottom_p inp 11.6p
ctop_n bottom_n inn 11.6p
rhold_p cm inp 100meg noisy=0
rhold_n cm inn 100meg noisy=0

* comparator and its loads
xdut inp inn clk_latch decp decn ibias vdd vss comparator
xload_p decp vss vss vdd vdd load_p sky130_fd_sc_hd__buf_2
xload_n decn vss vss vdd vdd load_n sky130_fd_sc_hd__buf_2

* latch alone at its trip point, inputs equal
* The clock is held part way up, where the half-on reset devices load a saturated pair and hold the
* cross-coupled pair at its trip point with a loop gain below one, so the latch is a linear amplifier.
* The control block picks the level of highest gain, the nearest to regeneration with the loop stable.
* A copy of the preamplifier load at the pair current sets the latch input common mode.
vtrip_clock trip_source vss 0.8
rtrip_clock trip_source trip_clk 1k noisy=0
ireplica replica vss 0.89u
xreplica replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.78 l=1.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
vtrip_in replica trip_p dc 0 ac 1
xtrip trip_p replica trip_clk trip_decp trip_decn vdd vss latch

.control
* preamplifier output noise from 100 Hz, the lowest bin of a 4096-point record, to 10 GHz
* Figures move between plots as variables, because each analysis opens its own plot.
* onoise_total is already the rms voltage (V), not V^2.
noise v(xdut.outp, xdut.outn) vbottom_p dec 20 100 10g
setplot noise2
let output_uv = onoise_total * 1e6
set preamp_output = "$&output_uv"

* preamplifier gain from the top plates, in band
ac lin 1 1meg 1meg
let gain = abs(v(xdut.outp) - v(xdut.outn)) / abs(v(inp) - v(inn))
set preamp_gain = "$&gain"

* find the clock level of the linear trip state, 91 steps of 10 mV
set trip_clock = 0.5
set trip_best = 0
foreach level 0.40 0.41 0.42 0.43 0.44 0.45 0.46 0.47 0.48 0.49 0.50 0.51 0.52 0.53 0.54 0.55 0.56 0.57 0.58 0.59 0.60 0.61 0.62 0.63 0.64 0.65 0.66 0.67 0.68 0.69 0.70 0.71 0.72 0.73 0.74 0.75 0.76 0.77 0.78 0.79 0.80 0.81 0.82 0.83 0.84 0.85 0.86 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00 1.01 1.02 1.03 1.04 1.05 1.06 1.07 1.08 1.09 1.10 1.11 1.12 1.13 1.14 1.15 1.16 1.17 1.18 1.19 1.20 1.21 1.22 1.23 1.24 1.25 1.26 1.27 1.28 1.29 1.30
  alter vtrip_clock dc = $level
  ac lin 1 1meg 1meg
  let gain = abs(v(xtrip.ln) - v(xtrip.lp))
  if gain gt $trip_best
    set trip_best = "$&gain"
    set trip_clock = $level
  end
  destroy
end

* latch at its trip point, referred to its own inputs
alter vtrip_clock dc = $trip_clock
op
let offset = (v(xtrip.ln) - v(xtrip.lp)) * 1e3
set trip_offset = "$&offset"
let level = v(xtrip.ln)
set trip_level = "$&level"
let drain = v(xtrip.dn)
set trip_drain = "$&drain"
noise v(xtrip.ln, xtrip.lp) vtrip_in dec 20 100 10g
setplot noise4
let output_uv = onoise_total * 1e6
set latch_output = "$&output_uv"
ac lin 1 1meg 1meg
let gain = abs(v(xtrip.ln) - v(xtrip.lp))
set latch_gain = "$&gain"

* referred figures
let input_noise_uv = $preamp_output / $preamp_gain
let latch_noise_uv = $latch_output / $latch_gain
let latch_noise_referred_uv = latch_noise_uv / $preamp_gain
let total_noise_uv = sqrt(input_noise_uv^2 + latch_noise_referred_uv^2)
echo "estimate from .noise, because ngspice devices are silent in transient"
echo "preamp_gain = $preamp_gain"
echo "preamp_output_noise_uv = $preamp_output"
echo "input_noise_uv = $&input_noise_uv"
echo "trip_offset_mv = $trip_offset"
echo "trip_level_v = $trip_level"
echo "trip_clock_v = $trip_clock"
echo "trip_drain_v = $trip_drain"
echo "latch_gain = $latch_gain"
echo "latch_noise_uv = $&latch_noise_uv"
echo "latch_noise_referred_uv = $&latch_noise_referred_uv"
echo "total_noise_uv = $&total_noise_uv"
.endc
.end
