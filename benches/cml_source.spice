.subckt cml_source VDD DP DN D
.param tail=3m

* 50 ohm pull-ups and a steered tail, 300 mVppd at 3 mA
rpullp VDD DP 50
rpulln VDD DN 50
bsteerp DP 0 i = {tail} * (1 - min(max(v(D), 0), 1))
bsteern DN 0 i = {tail} * min(max(v(D), 0), 1)
cdrivep DP 0 30f
cdriven DN 0 30f
.ends cml_source
