# Real-number model

`colter_ladder_model.sv` is the filter, its RC sensor and its trim search in one SystemVerilog module. The
trim search is logic/trim_sar.sv itself. The sensor is the replica's ideal ramp against the comparator's
offset. The filter is spice/ladder.spice's leapfrog in the circuit's own terms: five integrators with their
banks at the applied code, their strings and twins, their virtual grounds' shunts and their op-amps. It
is written twice from one netlist function: as admittances at s = jw for the edge (`f_edge`), and as state
equations stepped in time for the outputs. The op-amp is 1/A = 1/A0 + s/omega_t + (s/omega_2)^2, fitted to
its DC gain and its gain at the mode's edge. The model is linear and has no noise, offset, swing limit or
common-mode path.

## Ports

| port | dir | type | meaning |
|---|---|---|---|
| clk, rst_n, cal, test_en, force_code[4:0] | in | logic | as the circuit's CLK, RST_N, CAL, TEST_EN, FORCE0..4 |
| bw2 | in | logic | 0: 1 MHz edge, 1: 2 MHz edge; read at every step |
| inp, inn | in | real | input, V; only inp - inn is used |
| trim[4:0], sensed[4:0], done | out | logic | as the circuit's TRIM, SENSED, DONE |
| outp, outn | out | real | output, V, VCM +- (outp - outn)/2 with VCM = 0.9 V (VDD/2 at 1.8 V) |
| f_edge | out | real | the -0.5 dB edge at the applied code and mode, Hz; worked out again when trim or bw2 changes |

The filter steps every `STEP_NS` (parameter, 0.5 ns) by the trapezoidal rule. The inputs are taken at each
step and the outputs change at the same instants, so drive the inputs between steps.
The rule maps a frequency f to tan(pi f h)/(pi h), 0.03 % high at 20 MHz. While inp - inn is 0 and the state
has decayed under 1 fV, the filter rests and is not stepped.

## Block figures

Each figure is a variable of the module, which your testbench sets from the model bench's block runs at a corner
(measure/model_bench.py, benches/model_blocks.sp, model_vgnd.sp, model_cmp.sp). Their defaults are the
tt figures. A change of any figure, of the code or of bw2 takes effect at the next step.

| figure | meaning |
|---|---|
| rc_rho | R_u*C over its design value, a 7-unit string into int1's bank at code 12 |
| a0, wt, w2 | the op-amp under int3's load at code 31: its DC gain, and omega_t and omega_2 (rad/s) from its 1/A at 1 MHz |
| a0_2, wt_2, w2_2 | the same with BW2 high (IB0..IB4 doubled, the load's twins closed), 1/A at 2 MHz |
| tau_lead | R_u*CL of rlead1, a string's lead |
| tau_lead2 | R_u*CL2, a twin's lead, from rtwin3 |
| tau_joint | R_u*(CJ + CP) of the joints less what the MIMs offset of it, from rlead12 against rlead1; an n-unit string lags by tau_joint*(n^2 - 1)/6 |
| ron_twin | a twin gate's Ron over its string's n*R_u, from rtwin3 against 3 plain units |
| tau_sw | Ron*C_bit of the banks' bit switches, int1's bank at code 31 against code 0 |
| cvg_fix[5], cvg_bits[5], cvg_twin[5] | each virtual ground's shunt to ground (F, a side) at code 0, what code 31 adds (in proportion to the code between), what BW2 adds |
| vos_cmp | the comparator's input offset, V |

## Benches

| command | what |
|---|---|
| `make -C model check` | tb_check.sv: the edge over the codes in both modes, the calibration over RC 0.70 to 1.35 of nominal, reset, CAL and TEST_EN sequences, and the filter in time against its own AC (sines, steps, a mode change) within 0.05 dB; prints `failures = N` |
| `signoff sim signoff/ladder.toml model --corner C` | measure/model_bench.py: the block runs at corner C, the model's calibration with them (tb_corner.sv), its edges at the sensed code in both modes against the transistor ladder's (rows model_edge, model_edge2) |
| `make model-long` | tb_long.sv: a 1 ms multitone record in each mode against the AC response (doc/model-long.md) |
