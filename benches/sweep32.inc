* sweep32: codes forced through TEST_EN, one AC each, then the chosen code forced
* measure/pick_code.py names each code and the last: all 32 where the deck sets sweep_all (the cal bench,
* whose sweep is the reference of cal_code), else a bisection for the code nearest 1 MHz (noise, hd3). A
* calibrated mismatch sample sweeps none: its one figure, the best code of cal_code, is judged at the
* corners only. A deck with .param bw2=1 (BW2 high) bisects for the code nearest 2 MHz instead, on its
* own records sweep2_<code>.dat.
.control
let vddnow = @vdd[dc]
set vdd_v = "$&vddnow"
alter vte dc = $vdd_v

* what pick_code is asked
set ask = "search"
if $?sweep_all
  set ask = "all"
end
if $?sensed_code
  let mmflag = @vmm[dc]
  if mmflag > 0.5
    set ask = "none"
  end
  set ask = "$ask --sensed $sensed_code"
end

* the 2 MHz mode: its target, records and AC range
let bw2_level = @vbw[dc]
set ac_stop = "2.5meg"
set record = "sweep_"
if bw2_level > 0.5*vddnow
  set ac_stop = "5meg"
  set record = "sweep2_"
  set ask = "$ask --target 2e6 --prefix sweep2_"
end

* each step: the code pick_code names is forced; the last one ends the loop, the others get their AC.
* At most 33 steps: a script that fails leaves no pick.raw, and the load's error voids the run.
option klu
set final = 0
repeat 33
  shell python3 $ROOT/measure/pick_code.py $ask
  load pick.raw
  set code = "$&code"
  set final = "$&final"
  set best_code = "$&best"
  foreach k 0 1 2 3 4
    let fb = $vdd_v*bit($code, $k)
    alter vf$k dc = $&fb
  end
  if $final > 0.5
    break
  end
  * from the 10 kHz reference to past every code's -20 dB point (2.5 MHz, 5 MHz in the 2 MHz mode), 100
  * points a decade: one analysis, since each one's operating point (gmin stepping, 6 to 25 s at tt)
  * costs more than its points; tests/test_cal_post.py holds its edges to a fine sweep's
  ac dec 100 10k $ac_stop
  wrdata {$record}{$code}.dat vdb(outp,outn)
end
* KLU breaks .noise: back to sparse for the deck's own analyses
option sparse
echo "sweep: best code $best_code (-1: none), forced code $code"
* the forced code stays in the params code and ten for a deck that resets
alterparam ten=1
alterparam code=$code
.endc
