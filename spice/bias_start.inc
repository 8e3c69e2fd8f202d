* bias_start: nodesets of the bias cell placed as XBIAS
* From an all-zero guess Newton does not find the running beta-multiplier core in ngspice's compatibility
* mode, and the operating point falls back to gmin stepping (about 1,700 iterations with the ladder). The
* core, its cascode bias and the filter's mirror midpoints O0..O4 get nodesets near their tt values. O5,
* the replica's, is left out: it sits at VDD while the sensor is idle, and a nodeset there sent the whole
* circuit back to true gmin stepping. Include this beside XBIAS, since a cell netlist keeps devices only.
.nodeset v(xbias.vbn)=0.5 v(xbias.vbp)={vdd-0.94} v(xbias.vbpc)={vdd-1.28}
.nodeset v(xbias.o0)={vdd-0.66} v(xbias.o1)={vdd-0.66} v(xbias.o2)={vdd-0.66} v(xbias.o3)={vdd-0.66}
.nodeset v(xbias.o4)={vdd-0.66}
