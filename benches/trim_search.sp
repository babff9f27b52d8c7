* TRIM CODE
* t0 to t5 follow the parameter code through 1 kohm, as from the logic's drivers.
.param code=32
vt0 t0_src 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vt1 t1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 t5_src 0 {vdd*floor(code/32)}
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k
rt5 t5_src t5 1k

* TRIM SEARCH
* Each step keeps the bit when the delivered TFCS copy, three quarters of a branch, is still
* above that share of the reference, as the SAR does, and the search leaves the code in $code. The bench then runs at that code.
.control
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  alterparam code = $&trial
  reset
  op
  let delivered = abs(@n.xchain.xmtd.nsg13_lv_pmos[ids])
  if delivered gt 0.75 * 30e-6
    set code = $&trial
  end
end
echo "code = $code"
alterparam code = $code
reset
.endc
