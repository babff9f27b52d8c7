* TRIM CODE
* t0 to t5 follow the code on code_level through 1 kohm, as from the logic's drivers. The bits are
* taken half a step above the level, so a swept level of 2.9999999 still reads as code 3.
.param code=32
vcode code_level 0 {code}
bt0 t0_src 0 v = {vdd} * (floor((v(code_level) + 0.5) / 1) - 2 * floor((v(code_level) + 0.5) / 2))
bt1 t1_src 0 v = {vdd} * (floor((v(code_level) + 0.5) / 2) - 2 * floor((v(code_level) + 0.5) / 4))
bt2 t2_src 0 v = {vdd} * (floor((v(code_level) + 0.5) / 4) - 2 * floor((v(code_level) + 0.5) / 8))
bt3 t3_src 0 v = {vdd} * (floor((v(code_level) + 0.5) / 8) - 2 * floor((v(code_level) + 0.5) / 16))
bt4 t4_src 0 v = {vdd} * (floor((v(code_level) + 0.5) / 16) - 2 * floor((v(code_level) + 0.5) / 32))
bt5 t5_src 0 v = {vdd} * (floor((v(code_level) + 0.5) / 32) - 2 * floor((v(code_level) + 0.5) / 64))
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k
rt5 t5_src t5 1k

* TRIM SEARCH
* The compared copy at ITF_CAL is read at every code in one DC sweep, each point starting from the
* one before, which costs about what one operating point from nothing does. The search then keeps a
* bit where that copy is still above the 30 uA reference, as the comparator decides in cal_sar, and
* leaves the code in $code. The bench then runs at that code.
.control
dc vcode 0 63 1
let compared = abs(i(vitf_probe))
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  let copy = compared[$&trial]
  if copy gt 30e-6
    set code = $&trial
  end
end
echo "code = $code"
alterparam code = $code
reset
.endc
