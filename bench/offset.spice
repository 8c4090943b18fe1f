comparator offset, one mismatch sample

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 1u

* differential input of the trial, in mV at the bottom plates
.param input_mv = 0

* latch clock from the 6 MHz clock, first decision at 84 ns
vclock clk_source vss pulse(0 {vdd} 0 1n 1n 82.33n 166.67n)
xinvert clk_source vss vss vdd vdd clk_latch sky130_fd_sc_hd__inv_2

* top plates, 3.7 pF each, bottom plates fed through 2 kOhm
* The input steps in at 5 ns, after the operating point, so every trial starts
* from the same state. The 100 MOhm holds the top-plate common mode at 0.6 V.
vcommon cm vss 0.6
vbottom_p drive_p vss pwl(0 0.6 5n 0.6 6n {0.6 + input_mv*0.5e-3})
vbottom_n drive_n vss pwl(0 0.6 5n 0.6 6n {0.6 - input_mv*0.5e-3})
rsource_p drive_p bottom_p 2k
rsource_n drive_n bottom_n 2k
ctop_p bottom_p inp 3.7p
ctop_n bottom_n inn 3.7p
rhold_p cm inp 100meg
rhold_n cm inn 100meg

* comparator and its loads
xdut inp inn clk_latch decp decn ibias vdd vss comparator
xload_p decp vss vss vdd vdd load_p sky130_fd_sc_hd__buf_2
xload_n decn vss vss vdd vdd load_n sky130_fd_sc_hd__buf_2

.save v(clk_latch) v(decp) v(decn) v(inp) v(inn) v(vdd)

.control
set num_threads=1

* Bisect the input between -40 and +40 mV, one decision a trial. The run keeps
* its mismatch sample through every alterparam and reset.
set low = -40
set high = 40
set invalid = 0
repeat 14
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam input_mv = $middle
  reset
  tran 0.05n 110n

* take the decision 20 ns after the latch clock edge
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  meas tran edge when v(clk_latch)=$&half rise=1
  let window = edge + 20e-9
  meas tran late_p find v(decp) at=$&window
  meas tran late_n find v(decn) at=$&window
  let positive = (late_p gt half) and (late_n lt half)
  let negative = (late_n gt half) and (late_p lt half)
  if positive
    set high = $middle
  else
    set low = $middle
  end
  if (positive eq 0) and (negative eq 0)
    set invalid = 1
  end
end

* read the top plates at the threshold
let middle = ($low + $high) / 2
set middle = "$&middle"
alterparam input_mv = $middle
reset
tran 0.05n 110n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran edge when v(clk_latch)=$&half rise=1
meas tran top_p find v(inp) at=$&edge
meas tran top_n find v(inn) at=$&edge

* A search that ends on a bound, or a decision that is not a clean 0 or 1,
* prints 1000 mV, so that the row fails.
let offset_mv = (top_p - top_n) * 1e3
let offset_steps = 14
if ($low le -40) or ($high ge 40) or ($invalid ne 0)
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
echo "offset_steps = $&offset_steps"
echo "offset_input_mv = $middle"
.endc
.end
