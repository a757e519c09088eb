* Probe for the loop-gain method of Tian, Visvanathan et al., "Striving for
* small-signal stability", IEEE Circuits and Devices Magazine, 2001.
* The voltage run keeps vac=1 iac=0, the current run sets vac=0 iac=1.
.subckt tian_probe return forward vac=1 iac=0
vinj forward return dc 0 ac {vac}
iinj 0 return dc 0 ac {iac}
.ends tian_probe
