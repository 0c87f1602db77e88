* LOGIC24 truth table at tt, 1.2 V, 25 C

* Models from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include LOGIC24.sp
.temp 25
.param vdd=1.2 step=10n edge=100p

* Inputs count up as the code ABCDE, one code per step
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 {16*step-edge} 0 {16*step} {vdd} {32*step-edge} {vdd} {32*step} 0) r=0
VB B 0 PWL(0 0 {8*step-edge} 0 {8*step} {vdd} {16*step-edge} {vdd} {16*step} 0) r=0
VC C 0 PWL(0 0 {4*step-edge} 0 {4*step} {vdd} {8*step-edge} {vdd} {8*step} 0) r=0
VD D 0 PWL(0 0 {2*step-edge} 0 {2*step} {vdd} {4*step-edge} {vdd} {4*step} 0) r=0
VE E 0 PWL(0 0 {step-edge} 0 {step} {vdd} {2*step-edge} {vdd} {2*step} 0) r=0

X1 A B C D E Y VDD VSS LOGIC24
CY Y 0 2f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
tran 10p 320n
linearize v(a) v(b) v(c) v(d) v(e) v(y)

* Sample late in each step, after Y has settled; the grid is 10 ps
let half = 0.6
let count = 0
let passed = 0
echo "code  A B C D E  Y (V)         Y want  result"
while count < 32
  let index = (count + 0.8) * 1000
  let in_a = v(a)[$&index] gt half
  let in_b = v(b)[$&index] gt half
  let in_c = v(c)[$&index] gt half
  let in_d = v(d)[$&index] gt half
  let in_e = v(e)[$&index] gt half
  let level = v(y)[$&index]
  let got = level gt half
  let want = ((in_a ne in_b) & not(in_c & in_d)) | not(in_d & in_e)
  if got eq want
    let passed = passed + 1
    set result = pass
  else
    set result = fail
  end
  echo "$&count    $&in_a $&in_b $&in_c $&in_d $&in_e  $&level  $&got $&want     $result"
  let count = count + 1
end
echo "LOGIC24: $&passed of 32 codes match Y = (A ^ B) & !(C & D) | !(D & E)"
if passed eq 32
  echo "LOGIC24: pass"
else
  echo "LOGIC24: FAIL"
end
.endc
.end
