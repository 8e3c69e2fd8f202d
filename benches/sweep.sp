* sweep: the ladder with its bias cell over the 32 codes forced on T0..T4 (no sensor, no logic)
.include spice/ladder.spice
.include benches/code.inc
.option klu
VDD VDD 0 {vdd}
* cut-off: bw2 = 1 selects the 2 MHz mode (twins closed, IB0..IB4 doubled)
.param bw2=0
VBW BW2 0 {vdd*bw2}
* EN5 low: IB5 (the replica's) off, as after calibration
XBIAS VDD 0 0 BW2 IB0 IB1 IB2 IB3 IB4 IB5 VCM bias
.include spice/bias_start.inc
* differential input about VCM: 0.5 V AC a side (1 V differential)
EICM ICM 0 VCM 0 1
VIP INP ICM dc 0 ac 0.5
VIN INN ICM dc 0 ac -0.5
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 0
VT4 T4 0 0
XLAD VDD 0 INP INN OUTP OUTN VCM IB0 IB1 IB2 IB3 IB4 T0 T1 T2 T3 T4 BW2 ladder
* outputs loaded with 2 pF each to VSS (architecture, top cell)
CLP OUTP 0 2p
CLN OUTN 0 2p
.save v(outp) v(outn) v(vdd)
.control
set num_threads=1
op
let vddnow = v(vdd)
set vdd_v = "$&vddnow"
* the 2 MHz mode's edges and -20 dB points lie twice as high
let mode2 = @vbw[dc] gt 0.5
let fhi = 3e6 * (1 + mode2)
let ftarget = 1e6 * (1 + mode2)
set fhi = "$&fhi"
set target = "$&ftarget"
echo $target > sweep_target.txt
* codes forced by `alter` on the T sources: no reset (each reset reads the kit's library again)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach k 0 1 2 3 4
    let fb = $vdd_v*bit($c, $k)
    alter vt$k dc = $&fb
  end
  * 10 points a decade from the 10 kHz reference to 300 kHz, then 200 from 300 kHz to 3 MHz, past every
  * code's -20 dB point at every corner (code 0 at R and C low: edge near 1.9 MHz, -20 dB near 2.5 MHz)
  ac dec 10 10k 300k
  wrdata sweep_lo_{$c}.dat vdb(outp,outn)
  ac dec 200 300k $fhi
  wrdata sweep_hi_{$c}.dat vdb(outp,outn)
end
quit
.endc
.end
