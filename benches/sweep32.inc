* The 32-code sweep: every code forced through TEST_EN, then the chosen one
* A calibrated mismatch sample skips the sweep: its one figure, the best code of cal_code, is judged at the
* corners only, and the sample's rows (edge, attenuation) come from the sensed code.
* Each code from the 10 kHz reference to past every code's -20 dB point (2.5 MHz), 100 points a decade: one
* analysis, since each one's operating point (dynamic gmin stepping, about 2 s) costs more than its points;
* tests/test_cal_post.py holds its edges to a fine sweep's. The code nearest 1 MHz
* (measure/pick_code.py, by filtermeas's definitions) comes back as a one-point rawfile: ngspice reads no
* number from a text file. The chosen code is the sensed one where a calibration ran, else that best one;
* it stays forced, and in the params code and ten for a deck that resets.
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
if sweep
  option klu
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let code = $c
    let p = 1
    foreach k 0 1 2 3 4
      let fb = $vdd_v*(floor(code/p) - 2*floor(code/(2*p)))
      alter vf$k dc = $&fb
      let p = 2*p
    end
    ac dec 100 10k 2.5meg
    wrdata sweep_{$c}.dat vdb(outp,outn)
  end
  option sparse

  * the best code
  shell python3 $ROOT/measure/pick_code.py
  load pick.raw
  let code = best
  set best_code = "$&code"
else
  wrdata sweep_skipped.dat mmflag
  set best_code = "none"
end

* the code to force
if $?sensed_code
  let code = $sensed_code
end
set chosen_code = "$&code"
echo "sweep: best code $best_code, forced code $chosen_code"
let p = 1
foreach k 0 1 2 3 4
  let fb = $vdd_v*(floor(code/p) - 2*floor(code/(2*p)))
  alter vf$k dc = $&fb
  let p = 2*p
end
alterparam ten=1
alterparam code=$chosen_code
.endc
