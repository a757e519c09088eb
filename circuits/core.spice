* clovref core: PTAT core and its error amplifier

.include ../build/netlist/ptat_core.spice
.include ../build/netlist/error_amp.spice

.subckt core VDD VSS PDN PDN_B PG VBG_RAW IBIAS
xptat VDD VSS PG VA VB VBG_RAW IBIAS NBIAS PDN PDN_B ptat_core
xamp VDD VSS VA VB PG PG NBIAS PDN PDN_B error_amp
.ends core
