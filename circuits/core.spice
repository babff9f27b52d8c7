.include input_buffer.spice
.include current_switch.spice
.include mod_sink.spice

.subckt core VDD VDDH VSS DP DN VCAS IMOD_REF OUT
xbuffer VDD VSS DP DN gatep gaten input_buffer
xswitch VDDH VSS gatep gaten VCAS p OUT current_switch
xsink VDD VSS IMOD_REF p VCAS mod_sink
.ends core
