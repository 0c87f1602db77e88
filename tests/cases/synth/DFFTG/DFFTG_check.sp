* DFFTG capture at 100 MHz at tt, 1.2 V, 25 C

* Models from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include DFFTG.sp
.temp 25
.param vdd=1.2

* Rising edges at 5, 15, ... 75 ns; CLK is high for the second half of each period
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)

* D pattern
* rises at 2 ns before the first edge, falls at 7 ns while CLK is high
* pulses high from 11 to 13 ns while CLK is low, then rises at 17 ns while high
* falls at 28 ns while high, pulses high from 41 to 43 ns while low
* rises at 48 ns while high, pulses low from 56 to 58 ns while high
* falls at 71 ns while low
VD D 0 PWL(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0
+ 17n 0 17.1n {vdd} 28n {vdd} 28.1n 0 41n 0 41.1n {vdd} 43n {vdd} 43.1n 0
+ 48n 0 48.1n {vdd} 56n {vdd} 56.1n 0 58n 0 58.1n {vdd} 71n {vdd} 71.1n 0)

X1 D CLK Q VDD VSS DFFTG
CQ Q 0 2f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
tran 10p 80n
linearize v(clk) v(d) v(q)

* Sample times in ns and the Q each should show: after each rising edge, while CLK is
* high after D has moved, and just before the next edge after D has moved while CLK is low
compose times values 7.5 9.5 14.5 16.5 19.5 24.5 27 29.5 34.5 37 44.5 47 49.5 54.5 57 59.5 64.5 67 74.5 77 79.5
compose wants values 1 1 1 0 0 0 1 1 1 0 0 0 0 0 1 1 1 1 1 0 0

* The grid is 10 ps
let half = 0.6
let count = 0
let passed = 0
let total = length(times)
echo "t (ns)  CLK D  Q (V)         Q want  result"
while count < total
  let when = times[count]
  let index = when * 100
  let clock = v(clk)[$&index] gt half
  let data = v(d)[$&index] gt half
  let level = v(q)[$&index]
  let got = level gt half
  let want = wants[count]
  if got eq want
    let passed = passed + 1
    set result = pass
  else
    set result = fail
  end
  echo "$&when    $&clock  $&data  $&level  $&got $&want     $result"
  let count = count + 1
end
echo "DFFTG: $&passed of $&total samples match Q taking D at each rising edge of CLK"
if passed eq total
  echo "DFFTG: pass"
else
  echo "DFFTG: FAIL"
end
.endc
.end
