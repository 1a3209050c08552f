Detection window of uvmon_razordff_1, one data change swept across the rising clock edge

* An arrival is the time at which D crosses VDD/2 less that of the measured rising edge R of
* CLK (its second one). Clock and data edges are straight ramps of 50 ps from 20% to 80% of VDD.
* Each transient runs one whole clock cycle with D at its old value, so that Q, the shadow latch
* and ERR start known whatever the power-up state, then R. D changes once, at the arrival.
* Every run appends its measures to razor_window.txt in the folder where ngspice runs, as lines
* "m NAME = VALUE" after a line "run", for benches/razor_window.py to count:
*   clock_high_ps, old, arrival_ps   what was asked
*   arrival_measured_ps              D's crossing less R, from the waveforms
*   vdd                              the supply
*   q_end                            v(Q) at R + 3.9 ns, just before the next rising edge
*   err_end                          v(ERR) at R + 3 ns, 1 ns after the falling edge of a 50% clock
*   err_max                          the largest v(ERR) over [R - 1 ns, R + 4 ns] at every time point

.param period=4n
.param measured_edge=5n
.param ramp={50p / 0.6}
.param clock_high_ps=2000
.param old=0
.param arrival_ps=0

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* CLOCK, RISING AT R - 4 ns AND AT R
Vclk clk 0 PULSE(0 {vdd} {measured_edge - period - ramp / 2} {ramp} {ramp} {clock_high_ps * 1p - ramp} {period})

* DATA, ONE CHANGE AT THE ARRIVAL
Vd d 0 PWL(0 {old * vdd} {measured_edge + arrival_ps * 1p - ramp / 2} {old * vdd}
+ {measured_edge + arrival_ps * 1p + ramp / 2} {(1 - old) * vdd})

* CELL AND LOADS
Xdut clk d vgnd vgnd vpwr vpwr err q uvmon_razordff_1
Cq q 0 10f
Cerr err 0 10f

* TRANSIENT
* A largest step of 5 ps keeps crossing times within a few ps of a finer step.
.tran 1p {measured_edge + period + 0.5n} 0 5p
.save v(vpwr) v(clk) v(d) v(q) v(err)

.control
set num_threads=1
echo "* uvmon_razordff_1 detection window" > razor_window.txt

* RUNS
* benches/razor_window.py puts each worker's share of the sweep here, one run a line: the high
* phase of the clock in ps, the level of D before its change and the arrival in ps. A negative
* value is put in parentheses, because compose reads "0 -20" as 0 - 20.
compose runs values 2000 0 0
let count = length(runs) / 3

* SWEEP
let index = 0
while index < count
  let high = runs[3 * index]
  let level = runs[3 * index + 1]
  let arrival = runs[3 * index + 2]
  let index = index + 1
  alterparam clock_high_ps = $&high
  alterparam old = $&level
  alterparam arrival_ps = $&arrival
  reset
  run

  * sample times from the measured edge
  let half = v(vpwr)[0] / 2
  meas tran edge when v(clk)=$&half rise=2 > /dev/null
  meas tran data when v(d)=$&half cross=1 > /dev/null
  let q_time = edge + 3.9n
  let err_time = edge + 3n
  let window_start = edge - 1n
  let window_end = edge + 4n
  meas tran q_end find v(q) at=$&q_time > /dev/null
  meas tran err_end find v(err) at=$&err_time > /dev/null
  meas tran err_max max v(err) from=$&window_start to=$&window_end > /dev/null
  let arrival_measured = (data - edge) * 1e12
  let supply = 2 * half

  * per-arrival record
  echo run >> razor_window.txt
  echo m clock_high_ps = $&high >> razor_window.txt
  echo m old = $&level >> razor_window.txt
  echo m arrival_ps = $&arrival >> razor_window.txt
  echo m arrival_measured_ps = $&arrival_measured >> razor_window.txt
  echo m vdd = $&supply >> razor_window.txt
  echo m q_end = $&q_end >> razor_window.txt
  echo m err_end = $&err_end >> razor_window.txt
  echo m err_max = $&err_max >> razor_window.txt
  destroy all
end
.endc

.end
