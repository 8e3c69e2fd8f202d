* sweep32: every code forced through TEST_EN, then the chosen one
* A calibrated mismatch sample skips the sweep: its one figure, the best code of cal_code, is judged at the
* corners only, and the sample's rows (edge, attenuation) come from the sensed code.
.control
let vddnow = @vdd[dc]
set vdd_v = "$&vddnow"
alter vte dc = $vdd_v
let mmflag = @vmm[dc]
let sweep = 1
if $?sensed_code
  if mmflag > 0.5
    let sweep = 0
  end
end

* the codes: 0 to 31 for the sweep, then 32, which stands for the chosen one
set codes = ( 32 )
if sweep
  set swept
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 )
  option klu
end
foreach c $codes
  let code = $c
  if code = 32
    * a variable, not a vector: the sweep's plots hide the vectors of the plot before them
    if $?swept
      * KLU breaks .noise: back to sparse for the deck's own analyses
      option sparse
      * the code nearest 1 MHz (measure/pick_code.py, by filtermeas's definitions) comes back as a
      * one-point rawfile: ngspice reads no number from a text file
      shell python3 $ROOT/measure/pick_code.py
      load pick.raw
      let code = best
      set best_code = "$&code"
    else
      wrdata sweep_skipped.dat mmflag
      set best_code = "none"
    end
    * the sensed code where a calibration ran, else the best one; it stays forced, and in the params
    * code and ten for a deck that resets
    if $?sensed_code
      let code = $sensed_code
    end
    set chosen_code = "$&code"
    echo "sweep: best code $best_code, forced code $chosen_code"
  end

  * force the code
  foreach k 0 1 2 3 4
    let fb = $vdd_v*bit(code, $k)
    alter vf$k dc = $&fb
  end

  * from the 10 kHz reference to past every code's -20 dB point (2.5 MHz), 100 points a decade: one
  * analysis, since each one's operating point (dynamic gmin stepping, about 2 s) costs more than its
  * points; tests/test_cal_post.py holds its edges to a fine sweep's
  if $c < 32
    ac dec 100 10k 2.5meg
    wrdata sweep_{$c}.dat vdb(outp,outn)
  end
end
alterparam ten=1
alterparam code=$chosen_code
.endc
