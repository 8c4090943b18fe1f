* comparator decision time

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 1u

* latch clock from the 6 MHz clock
vclock clk_source vss pulse(0 {vdd} 0 1n 1n 82.33n 166.67n)
xinvert clk_source vss vss vdd vdd clk_latch sky130_fd_sc_hd__inv_2

* top plates, 11.6 pF each (the array at cap high and its parasitic), bottom plates fed through 2 kOhm
* The 100 MOhm holds the top-plate common mode at 0.6 V and is open over the run (1.2 ms).
vcommon cm vss 0.6
vbottom_p drive_p vss pwl(0 0.6 5n 0.6 6n 0.55 180n 0.55 181n 0.600625)
vbottom_n drive_n vss pwl(0 0.6 5n 0.6 6n 0.65 180n 0.65 181n 0.599375)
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
tran 0.02n 300n

* first decision, 100 mV the other way
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran first_p find v(decp) at=160n
meas tran first_n find v(decn) at=160n

* second decision, 1.2 mV at the top plates
meas tran edge when v(clk_latch)=$&half rise=2
meas tran top_p find v(inp) at=$&edge
meas tran top_n find v(inn) at=$&edge
let overdrive_mv = (top_p - top_n) * 1e3
let window = edge + 20e-9
meas tran late_p find v(decp) at=$&window
meas tran late_n find v(decn) at=$&window
let first_ok = (first_n gt half) and (first_p lt half)
let decision_ok = (late_p gt half) and (late_n lt half) and first_ok
echo "overdrive_mv = $&overdrive_mv"
echo "first_decision_ok = $&first_ok"
echo "decision_ok = $&decision_ok"

* A wrong or missing decision prints 1000 ns, so that the row fails.
if decision_ok
  meas tran cross when v(decp)=$&half rise=1 from=$&edge
  let delay_ns = (cross - edge) * 1e9
else
  let delay_ns = 1000
end
echo "delay_ns = $&delay_ns"
.endc
.end
