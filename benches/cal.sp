* cal: the whole circuit's calibration, the 32-code sweep, and the response at the sensed code in both modes
.include benches/dut.inc
.include benches/calibrate.inc
* all 32 codes' ACs: the reference of cal_code, and the edge before calibration
.control
set sweep_all
.endc
.include benches/sweep32.inc
.save v(vdd) v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3)
+ v(sensed4) v(outp) v(outn) v(inp) v(inn) v(xdut.xsen.ctp) v(xdut.xsen.ctn) v(xdut.cmp) v(xdut.cmp_clk)
+ v(xdut.rep0) v(xdut.rep1) v(xdut.rep2) v(xdut.rep3) v(xdut.rep4)
.control
* the transient's digital record, for measure/cal_post.py
setplot tran1
linearize v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)
wrdata cal_tran.dat v(clk) v(cal) v(done) v(xdut.sense_en) v(sensed0) v(sensed1) v(sensed2) v(sensed3) v(sensed4)

* the replica's output, the comparator's decisions and the trial code: the replica's crossing code
* (cal_post: code_rep) and the datasheet's calibration plot
setplot tran1
wrdata cal_replica.dat v(xdut.xsen.ctp)-v(xdut.xsen.ctn) v(xdut.cmp) v(xdut.cmp_clk) v(xdut.rep0) v(xdut.rep1) v(xdut.rep2) v(xdut.rep3) v(xdut.rep4)

* the sensed code (forced by sweep32.inc) in full, for edge, ripple and attenuation
ac dec 200 10k 20meg
wrdata cal_ac_sensed.dat vdb(outp,outn)

* the 2 MHz mode at the same code: BW2 high
alter vbw dc = $vdd_v
ac dec 200 10k 20meg
wrdata cal_ac_sensed2.dat vdb(outp,outn)

* this mode's best code by the bench's own bisection (cal_code2); a mismatch sample runs none
let mmflag = @vmm[dc]
if mmflag < 0.5
  option klu
  set final = 0
  repeat 33
    shell python3 $ROOT/measure/pick_code.py search --target 2e6 --prefix sweep2_ --sensed $sensed_code
    load pick.raw
    set code = "$&code"
    set final = "$&final"
    set best2_code = "$&best"
    foreach k 0 1 2 3 4
      let fb = $vdd_v*bit($code, $k)
      alter vf$k dc = $&fb
    end
    if $final > 0.5
      break
    end
    ac dec 100 10k 5meg
    wrdata sweep2_{$code}.dat vdb(outp,outn)
  end
  echo "sweep2: best code $best2_code"
end
quit
.endc
.end
