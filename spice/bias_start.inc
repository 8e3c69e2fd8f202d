* bias_start: nodesets of the bias cell placed as XBIAS
* From an all-zero guess Newton does not find the running beta-multiplier core in ngspice's compatibility
* mode, and the operating point falls back to gmin stepping (about 1,700 iterations with the ladder). The
* core, its cascode bias and the filter's mirror midpoints O0..O4 get nodesets near their tt values. O5,
* the replica's, is left out: it sits at VDD while the sensor is idle, and a nodeset there sent the whole
* circuit back to true gmin stepping. Include this beside XBIAS, since a cell netlist keeps devices only.
* The values are parameters, so that a bench can set them from its own corner's operating point (dut.inc).
* The whole core has them: at ss_hot its own values of VBN, VBP and VBPC alone still left Newton short.
* The pmos mirrors' midpoints (A3, A4, OB, O0..O4) sit within 20 mV of each other at every corner.
.param ns_vbn=0.5 ns_vbnc=0.75 ns_vbp={vdd-0.94} ns_vbpc={vdd-1.28} ns_n1=0.18 ns_n2=0.24 ns_sr=0.05
.param ns_o={vdd-0.66}
.nodeset v(xbias.vbn)={ns_vbn} v(xbias.vbnc)={ns_vbnc} v(xbias.vbp)={ns_vbp} v(xbias.vbpc)={ns_vbpc}
.nodeset v(xbias.n1)={ns_n1} v(xbias.n2)={ns_n2} v(xbias.sr)={ns_sr}
.nodeset v(xbias.a3)={ns_o} v(xbias.a4)={ns_o} v(xbias.ob)={ns_o}
.nodeset v(xbias.o0)={ns_o} v(xbias.o1)={ns_o} v(xbias.o2)={ns_o} v(xbias.o3)={ns_o} v(xbias.o4)={ns_o}
