* comparator delay against overdrive

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 1u

* overdrive of the trial at the bottom plates, in mV
.param step_mv = 1.25

* latch clock from the 6 MHz clock
vclock clk_source vss pulse(0 {vdd} 0 1n 1n 82.33n 166.67n)
xinvert clk_source vss vss vdd vdd clk_latch sky130_fd_sc_hd__inv_2

* top plates, 11.6 pF each, bottom plates fed through 2 kOhm
* Each trial starts with a 100 mV decision the other way, as in the comparator bench.
vcommon cm vss 0.6
vbottom_p drive_p vss pwl(0 0.6 5n 0.6 6n 0.55 180n 0.55 181n {0.6 + step_mv*0.5e-3})
vbottom_n drive_n vss pwl(0 0.6 5n 0.6 6n 0.65 180n 0.65 181n {0.6 - step_mv*0.5e-3})
rsource_p drive_p bottom_p 2k
rsource_n drive_n bottom_n 2k
ctop_p bottom_p inp 11.6p
ctop_n bottom_n inn 11.6p
rhold_p cm inp 100meg
rhold_n cm inn 100meg

* comparator and its loads
xdut inp inn clk_latch decp decn ibias vdd vss comparator
xload_p decp vss vss vdd vdd load_p sky130_fd_sc_hd__buf_2
xload_n decn vss vss vdd vdd load_n sky130_fd_sc_hd__buf_2

.save v(clk_latch) v(decp) v(decn) v(inp) v(inn) v(vdd)

.control
set num_threads=1

* Sweep the overdrive from 0.1 to 100 mV, one trial a step.
let steps = vector(7)
let steps[0] = 0.104
let steps[1] = 0.313
let steps[2] = 1.25
let steps[3] = 3.13
let steps[4] = 10.4
let steps[5] = 31.3
let steps[6] = 104
let index = 0
repeat 7
  let value = steps[index]
  set value = "$&value"
  alterparam step_mv = $value
  reset
  tran 0.02n 320n

  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  meas tran edge when v(clk_latch)=$&half rise=2
  meas tran top_p find v(inp) at=$&edge
  meas tran top_n find v(inn) at=$&edge
  let overdrive_mv = (top_p - top_n) * 1e3
  let window = edge + 60e-9
  meas tran late_p find v(decp) at=$&window
  meas tran late_n find v(decn) at=$&window
  let decided = (late_p gt half) and (late_n lt half)

* A wrong or missing decision prints 1000 ns.
  if decided
    meas tran cross when v(decp)=$&half rise=1 from=$&edge
    let delay_ns = (cross - edge) * 1e9
  else
    let delay_ns = 1000
  end
  echo "overdrive_mv_$&index = $&overdrive_mv"
  echo "delay_ns_$&index = $&delay_ns"
  let index = index + 1
end
.endc
.end
