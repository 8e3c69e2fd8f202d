* dut: the whole circuit on its bench (cal, noise, hd3, power)
.include spice/colter_ladder.spice
* Newton from the start values takes 65 to 131 iterations over the 32 codes at tt; ngspice's limit of 100
* sent four codes to gmin stepping. An operating point that fails spends the whole limit before gmin
* stepping, as most do at ss_cold (design failures), so the limit stays at 400.
.option itl1=400
.include benches/code.inc
.param code=0 ten=0 bw2=0

* supply
VDD VDD 0 {vdd}
VSS VSS 0 0

* input: 0.5 V AC a side about VCM for .ac; in series, the hd3 benches' sine of v(hamp) a side at
* frequency (200 kHz, 400 kHz in hd3_2), raised over its first period (raised cosine) so that it hardly
* excites the filter's high-Q poles, whose ringing would sit in the record
.param frequency=200k
EICM icm 0 VCM 0 1
VHA hamp 0 0
BIP ipd icm V = v(hamp) * sin({2*pi*frequency}*time) * (time < {1/frequency} ? 0.5 - 0.5*cos({pi*frequency}*time) : 1)
BIN ind icm V = -v(hamp) * sin({2*pi*frequency}*time) * (time < {1/frequency} ? 0.5 - 0.5*cos({pi*frequency}*time) : 1)
VIP INP ipd dc 0 ac 0.5
VIN INN ind dc 0 ac -0.5

* references
VREFP REFP 0 {vdd/2+0.4}
VREFN REFN 0 {vdd/2-0.4}

* clock, reset, CAL: clock edges at 25 ns + k 50 ns; RST_N and CAL change half a period away from them, so
* no time step lands near an asynchronous edge. clock_edge is the rise and fall time (0.2 to 2 ns accepted).
.param clock_edge=0.2n
VCLK CLK 0 pulse(0 {vdd} 25n {clock_edge} {clock_edge} {25n-clock_edge} 50n)
VRST RST_N 0 pwl(0 0 50n 0 51n {vdd})
VCAL CAL 0 pwl(0 0 100n 0 101n {vdd})

* Break the time step where the clock crosses half the supply, as the corners of a 0.2 ns edge do, because
* the clock tree and the flops switch there. Across a slower edge the step had grown to 0.8 ns, and the step
* control took the tree's and the flops' transitions in one step (design failures, G1). Nothing loads brk.
VBRK brk 0 pulse(0 1 {25n+clock_edge/2-0.1n} 0.2n 0.2n {25n-0.2n} 50n)

* test mode: TEST_EN = ten, FORCE = code
VTE TEST_EN 0 {vdd*ten}
VF0 FORCE0 0 {vdd*bit(code,0)}
VF1 FORCE1 0 {vdd*bit(code,1)}
VF2 FORCE2 0 {vdd*bit(code,2)}
VF3 FORCE3 0 {vdd*bit(code,3)}
VF4 FORCE4 0 {vdd*bit(code,4)}
* cut-off: BW2 = bw2 (0: 1 MHz, 1: 2 MHz)
VBW BW2 0 {vdd*bw2}
* 1 in a mismatch sample (signoff's MC_MM_SWITCH), read below and by sweep32.inc
VMM mm 0 {MC_MM_SWITCH}

* loads: 2 pF a side to VSS (architecture, top cell)
CLP OUTP 0 2p
CLN OUTN 0 2p

XDUT VDD VSS INP INN OUTP OUTN VCM REFP REFN CLK RST_N CAL TEST_EN
+ FORCE0 FORCE1 FORCE2 FORCE3 FORCE4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ SENSED0 SENSED1 SENSED2 SENSED3 SENSED4 DONE BW2 colter_ladder

* start values from this corner's own operating point, and the deck reloaded with them: the nodesets' tt
* values leave the other corners' operating points to gmin stepping (30 to 60 s each). A mismatch sample
* runs at tt, where the nodesets already hold, and is not reloaded (an operating point and a reset, some
* 15 s).
.control
if @vmm[dc] < 0.5
  option klu
  foreach node vbn vbnc vbp vbpc n1 n2 sr o0
    save v(xdut.xbias.$node)
  end
  save v(xdut.xlad.xo1.d1) v(xdut.xsen.xo.d1)
  op
  foreach node vbn vbnc vbp vbpc n1 n2 sr
    let start = v(xdut.xbias.$node)
    alterparam colter_ladder ns_$node = $&start
  end
  let start = v(xdut.xbias.o0)
  alterparam colter_ladder ns_o = $&start
  let start = v(xdut.xlad.xo1.d1)
  alterparam ns_d = $&start
  let start = v(xdut.xsen.xo.d1)
  alterparam ns_ds = $&start
  reset
end
.endc
