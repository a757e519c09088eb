* clovref core: PTAT core and its error amplifier

.include ../build/netlist/ptat_core.spice
.include ../build/netlist/error_amp.spice

* The error amplifier's output PG_OUT and the gates it drives (PG) are two
* pins, joined at the top level, so that a loop-gain bench can open the core
* loop between them.
.subckt core VDD VSS PDN PDN_B PG_OUT PG VBG_RAW IBIAS
xptat VDD VSS PG VA VB VBG_RAW IBIAS NBIAS PDN PDN_B ptat_core
xamp VDD VSS VA VB PG_OUT PG NBIAS PDN PDN_B error_amp
.ends core
