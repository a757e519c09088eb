* clovref periphery: start-up, noise filter, buffer, range ladder and enable

.include ../build/netlist/startup.spice
.include ../build/netlist/noise_filter.spice
.include ../build/netlist/buffer.spice
.include ../build/netlist/range_ladder.spice
.include ../build/netlist/enable.spice

* The ladder's selected tap TAP and the buffer's inverting input INN are two
* pins, joined at the top level, so that a loop-gain bench can open the
* buffer loop between them.
.subckt periphery VDD VSS EN RSEL VREF PG VBG_RAW IBIAS PDN PDN_B TAP INN
xenable VDD VSS EN PDN PDN_B enable
xstartup VDD VSS PG PDN PDN_B startup
xfilter VBG_RAW VBG VSS PDN noise_filter
xbuffer VDD VSS VBG INN VREF IBIAS PDN PDN_B buffer
xladder VDD VSS VREF TAP RSEL range_ladder
.ends periphery
