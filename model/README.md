# rx_model: the C++ model of the ilinkctlerx slice

One model of the receiver slice, pads to `q[31:0]` and `e[3:0]`, whose every figure comes from a parameter
file written from the corner's block simulations. It serves three users:
the logic's Verilator bench (the DPI entry points), the statistical eye (`rx_stateye`) and the IBIS-AMI library
(`ami/`, built from the same source). C++17, the standard library only.

| file | what |
|---|---|
| `params.h`, `params.cpp` | the parameter file's reader |
| `rx_model.h`, `rx_model.cpp` | the channel, the linear chain, the DFE, the slicers, the deserialiser's bit order |
| `stateye.h`, `stateye.cpp` | the statistical eye (shared with the AMI library) |
| `rx_dpi.h`, `rx_dpi.cpp` | the DPI entry points (C linkage) |
| `rx_stateye_main.cpp` | the `rx_stateye` executable |
| `rx_run.cpp` | a command-line run of the model (tests, traces) |
| `selftest.cpp` | the self-test |

## Build and run
- `make -C model` builds `model/build/librx_model.a` (params, rx_model, stateye and rx_dpi objects, `-fPIC`),
  `model/build/rx_stateye`, `model/build/rx_run` and `model/build/rx_selftest` with
  `g++ -std=c++17 -O2 -Wall -Wextra -fPIC` (no `-march=native`). `make -C model selftest` runs the self-test.
- The Verilator bench: `#include "rx_dpi.h"` (from `model/`), link `model/build/librx_model.a` and the C++
  runtime (`-lstdc++ -lm` when the linker is not g++).
- `model/build/rx_stateye PARAMS [--c1 N] [--c2 N] [--tap N] [--lvl N] [--os N] [--trime N] [--trimo N]
  [--trimx N] [--edges N] [--ber X]`: `--c1`/`--c2` are a stage's 6-bit code rs + 8 cs (default 36, rs 4 cs 4);
  every DAC defaults to mid-scale (`--os`, `--trime`, `--trimo`, `--trimx` 64 of 0..127; `--tap`, `--lvl` 32 of
  0..63); `--edges` the aggressor edge offsets swept over one UI (16); `--ber` 1e-12.
  Prints `agg_bit_phase`, `agg_edge_offset_ps`, `width_even_1e12_ui`, `width_odd_1e12_ui`,
  `margin_1e12_ui`, `sample_phase_ps`, `eye_height_1e12_mv`, `best_phase_ps`, `eye_height_best_1e12_mv`,
  `eye_height_pd_mv`, `h1_mv`, `assumed_noise_v_rms`, `assumed_slicer_noise_v_rms`, `slicer_noise_counted`,
  `noise_at_slicer_v_rms`, `assumed_jitter_s_rms`, `chain_delay_ps` and `chain_delay_counted` (the chain's excess
  delay at the codes, in every figure above), a comment line with the victim's cursors at the summer and
  one that names the noise and jitter behind its figures. About 2.5 s.
- `model/build/rx_run PARAMS SEED NWORDS [--codes c1rs c1cs c2rs c2cs os tap trime trimo trimx lvl] [--idle]
  [--offset WHICH VOLTS] [--trace FILE]`: `bit_offset`, `sample_time_s`, then `word = I q = 0x.. e = 0x..`
  a word; the trace has one line a decision (slot, path 0 even / 1 odd / 2 error, time, main-path output,
  summer output, slicer input less its threshold, decision).

## The parameter file
Plain text, `key = value` lines; a value is one number, a word, or numbers separated by spaces; `#` starts a
comment, and the leading comment lines name the run that wrote it (`# run:`, `# corner:`, `# commit:`).
Units SI. A stage code is `rs + 8*cs`. The reader refuses, with a message naming the file, the line and the
key (the line the key is on, also for the checks made once the whole file is read; a missing key has no line): an unknown key, a missing key (but the four chain delays together), a key given twice, a list of the wrong length (128 for `os_v`,
`trim_v`, `trimo_v` and `trimx_v`, 64 for the other lists of a fixed length; the two pulse lists at least 2 long and
equally long), a non-number, a value out of its range (gains, corner
frequencies, `ui_s`, `tx_amp_v`, `pulse_dt_s` > 0; times, noise, sensitivity >= 0; `e_pos` even, 0 to 30;
`pulse_dt_s` at most UI/4; `|agg_edge_offset_s|` at most one UI; `jitter_rms_s` at most UI/20; `noise_in_v_rms`
and `slicer_noise_v_rms` at most 50 mV; `slicer_ckq_s` and `dfe_loop_s` at most one UI; `slicer_tau_s` at most
UI/2: bounds no working slice reaches, so that a unit slip such as ns typed for ps is refused before the statistical
eye's work is spent on it; model/params.cpp gives each bound's reason). `read_params` takes a regular file only (a
FIFO, a device or a directory is refused without being opened).

| key | what the model does with it |
|---|---|
| `corner` | named in messages; the AMI library checks it against its `corner` parameter |
| `ui_s` | the bit time; the step is `ui_s/32` (DPI) or `ui_s/128` (statistical eye) |
| `tx_amp_v` | the transmitter's EMF amplitude: the pads see `tx_amp_v * sum_k a_k p(t - k UI)` |
| `pulse_dt_s`, `pulse_victim_v`, `pulse_fext_v` | the victim's and the aggressor's pad pulse, interpolated linearly onto the step |
| `ctle1_k`, `ctle1_z_hz`, `ctle1_p1_hz`, `ctle1_p2_hz` | stage 1 at its code: `k (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))` |
| `ctle2_*` | stage 2, the same form |
| `ctle1_fit_err_db`, `ctle2_fit_err_db` | read and checked, not used (the fit's quality, for the report) |
| `buf_k`, `buf_p_hz` | ugbuf: `buf_k / (1 + s/wb)` |
| `sum_k`, `sum_p_hz` | a summer's main path: `sum_k / (1 + s/ws)`; `sum_k` also refers the summer-input offsets and noise to the slicer |
| `ctle1_delay_s`, `ctle2_delay_s` (64 each), `buf_delay_s`, `sum_delay_s` | optional as a group (all four or none): each stage's excess delay against its fit (the fits take the magnitude only), the group delay of the measured AC over the fit's over 1 to 5 GHz (`py/ilink/chaindelay.py`); the summer's main path is delayed by `ctle1_delay_s[c1] + ctle2_delay_s[c2] + buf_delay_s + sum_delay_s` (0 when negative), so the pulses, the main cursor and `sample_phase_ps` carry it. Absent, no delay, and rx_stateye prints `chain_delay_counted = 0`; each value within a quarter UI |
| `os_v` (128) | added at the summer input per os code (7 bits, offset-binary, 64 the middle) |
| `tap_v` (64) | h1 at the summer output per tap code |
| `trim_v` (128) | the even slicer's threshold per its 7-bit trim code 0..127: offset-binary, entry c the shift from the mid code 64's threshold (entry 64 is 0), a higher code a higher threshold |
| `trimo_v`, `trimx_v` (128 each) | required: the odd and the error slicer's own, in the same 7-bit scale (no other slicer's list stands for them) |
| `lvl_v` (64) | the error slicer's level per lvl code (added to its trim) |
| `slicer_sens_v` | below it a decision is a seeded coin toss (DPI) or an error (statistical eye) |
| `slicer_ckq_s`, `slicer_tau_s` | when the feedback starts: `t_edge + slicer_ckq_s (+ slicer_tau_s ln(sens/|v|) below sens)` |
| `dfe_loop_s` | the feedback settles as `exp(-t/tau_fb)`, `tau_fb = (dfe_loop_s - slicer_ckq_s) / ln 10` (10 % left at `dfe_loop_s`) |
| `noise_in_v_rms` | Gaussian noise at the summer input, `sum_k * noise_in_v_rms` at the slicers, one draw a sampling instant |
| `slicer_noise_v_rms` | required (a file that means none writes 0, as the hand-written and recorded test inputs under tests/cases do): the slicer's own input-referred noise at its input `d`, a draw of its own for each slicer and decision (DPI); added in quadrature to `sum_k * noise_in_v_rms` (statistical eye, AMI). Absent, the file fails; rx_stateye prints `slicer_noise_counted = 1` beside its figures |
| `jitter_rms_s` | Gaussian random jitter of each sampling instant: an assumption of the parameter file (its header gives the reason), printed by rx_stateye as `assumed_jitter_s_rms` beside the figures it enters (the widths, margin, sampling phase, heights, bathtub) |
| `off_buf_v`, `off_even_v`, `off_odd_v`, `off_err_v` | offsets at the summer input; the DPI's `rx_model_add_offset` adds to them |
| `e_pos` | `e[k]` is the error slicer's decision at bit `8k + e_pos` of the stream counted from the word's q0 (10: bit 2 of the next 8-bit group, so e[3] comes from the next word's bit 2) |
| `agg_bit_phase`, `agg_edge_offset_s` | the aggressor's alignment in the time-domain model (rx_stateye finds the worst) |

## The DPI entry points (`rx_dpi.h`, C linkage)
```
int  rx_model_open(const char* param_path, int seed);   // 0 = ok; else prints the reason on stderr
void rx_model_close(void);
void rx_model_set_codes(int c1rs, int c1cs, int c2rs, int c2cs, int os, int tap, int trime, int trimo, int trimx, int lvl);
void rx_model_set_idle(int idle);                       // 1: transmitter idle (0 V differential), 0: PRBS7 + PRBS9 aggressor
void rx_model_add_offset(int which, double volts);      // drift of an offset: 0 buffer, 1 even, 2 odd, 3 error slicer
void rx_model_word(unsigned int* q, unsigned int* e);   // one word clock (32 UI): q[31:0] (q0 the earliest bit), e[3:0] (e0 earliest)
```
Codes take effect from the next word (when e_pos >= 8, the first e_pos - 6 bits of a word were decided
with the previous word, which needed them for its last error bit); the codes' ranges: `c1rs` .. `c2cs` 0..7, `os`, `trime`, `trimo`, `trimx` 0..127 (7 bits,
offset-binary, 64 the middle), `tap`, `lvl` 0..63; a code out of range is refused with a message (the previous codes
stay). Idle silences both transmitters (the pads at 0 V differential). The victim is PRBS7 (x^7 + x^6 + 1,
seed 0x7f) and the aggressor PRBS9 (x^9 + x^5 + 1, seed 0x1ff), in the convention of the project's PRBS module (`ilink.prbs`).
The seed sets the PRBS7's bit offset against the word boundary (the dividers start in any phase), the
noise, the jitter and the coin tosses (`std::mt19937_64`). A call before a successful open prints its reason
and does nothing (`rx_model_word` returns zeros).

## Equations, stage by stage
- Channel: `v_pad(t) = tx_amp_v [ sum_k a_k p_v(t - k UI) + sum_k b_k p_f(t - k UI - agg_edge_offset_s) ]`,
  `a_k` the victim's bits (+-1), `b_k` the aggressor's shifted by `agg_bit_phase` bits, both 0 in idle.
- ctle1 (`ctle1_*[c1rs + 8 c1cs]`) and ctle2 (`ctle2_*[c2rs + 8 c2cs]`): `H(s) = k (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))`.
- ugbuf: `buf_k / (1 + s/wb)`; summer input `u = ugbuf out + os_v[os] + off_buf_v`.
- Summer main path: `y_main = sum_k / (1 + s/ws) u`, the same for both summers, delayed by the chain's excess delay
  `ctle1_delay_s[c1] + ctle2_delay_s[c2] + buf_delay_s + sum_delay_s` (0 when that sum is negative; a delay line at
  the model's step, linear interpolation between steps). The delay is part of `Chain`, so the DPI model, rx_stateye
  and the AMI library (Init's pulses and sampling phase, GetWave's waveform) take the same delayed main path: one
  sampling phase, the transistors', for the model, the AMI and the lane's clocks (benches/lane.py takes the model
  bench's `sample_phase_ps`; its clock conversion is unchanged).
- Summers: `y_e(t) = y_main(t) - tap_v[tap] g_odd(t)`, `y_o(t) = y_main(t) - tap_v[tap] g_even(t)`; `g` a
  slicer's output (-1..+1), which after a decision `d` at clock edge `t_c` moves from its value `g0` as
  `g(t) = d + (g0 - d) exp(-(t - t_c - ckq) / tau_fb)` for `t > t_c + ckq`.
- Slicers: bit slot `j` (slot `i` of word `w` is `j = 32 w + i`) is sampled at `t_j = j UI + t_cursor + jitter`;
  even slots by the even path, odd slots by the odd path:
  `q = [y_path + n + sum_k off_path - trim_v[trime] > 0]` (the odd path `trimo_v[trimo]`); error slicer at the even instant:
  `e = [y_e + n + sum_k off_err - (lvl_v[lvl] + trimx_v[trimx]) > 0]` at the even slots `j = e_pos (mod 8)`;
  `e[k]` of word `w` is its decision at slot `32 w + 8k + e_pos`.
  `|input| < slicer_sens_v`: a coin toss, and the clock-to-q grows by `slicer_tau_s ln(sens/|input|)` (at most 2 UI).
- Sampling phase `t_cursor`: the peak of the chain's victim pulse response at the CTLE codes in use (the middle
  of a flat top). The slice has no clock recovery; this places the bench clock at the main cursor for each
  CTLE setting, and is recomputed when a CTLE code changes.

## Time step and filters
Each first-order factor of every `H(s)` is one section mapped by the bilinear transform with its corner
prewarped, `1 + s/w -> ((1 + a) + (1 - a) z^-1) / (1 + z^-1)`, `a = cot(w dt / 2)`; a corner at or above the
Nyquist frequency gives `a = 0`, a flat factor. The DC gain is exact; the poles and zeros sit at the fitted
frequencies. Steps: UI/32 = 3.125 ps for the DPI (the summer's waveform at every step, slicers sampling by
linear interpolation between steps); UI/128 for `rx_stateye`; in the AMI library the host's sample interval
divided into steps of at most UI/64. Self-test: a zero-pole stage at 5 GHz within 0.1 % of `|H(jw)|`.

## The statistical eye
At a phase `tau` the summer's value for a bit `a0` is `a0 c0 + X`, `X = sum_(k != 0) a_k c_k + sum_k b_k c'_k + n`
with `c_k = h_v(tau + k UI)` (k = 1 the previous bit), the DFE folded in as `c_1 -= h1 (1 - r)`, `c_3 -= h1 r`
(`r = exp(-(UI - ckq)/tau_fb)` the unsettled fraction), `c'_k = h_f(tau + k UI - delta)`, every bit an
independent equiprobable +-1 (decisions right, as at 1e-12), and Gaussian noise. X's distribution is built on
a 2048-bin grid, one two-point convolution a cursor (split between the two nearest bins) and one Gaussian
convolution. `BER = (F(thr + sens - c0) + F(-thr + sens - c0)) / 2`, F the CDF of X; jitter mixes phases with
Gaussian weights. `width` is the longest run of phases with BER <= 1e-12 at each path's threshold (trim, offsets,
sensitivity counted); `margin_1e12_ui` is the narrower path's width. `sample_phase_ps` is the sampling phase a
recovered clock would take, one for both slicers: the centre of the longest run of phases open (BER <= 1e-12) on
both paths at once, or with none open the phase of the least error rate of the worse path; it is counted from a
victim bit's start at the transmitter (the pulse's 50 % point, the channel's delay included), the time origin
of the lane's bits, so the lane's clocks take it modulo UI (benches/lane.py). `eye_height_1e12_mv` is the inner
height `2 v` at that phase, with `v` the level the ones undershoot with probability 1e-12
(`eye_height_best_1e12_mv` at the best phase `best_phase_ps` beside it); `eye_height_pd_mv` is the
peak-distortion height `2 (c0 - sum |c_k| - sum |c'_k|)` (no noise, no jitter) at its best phase. The aggressor's edge
offset is swept over one UI and its bit phase over 0 and 1; the alignment of the least margin (then the least
height) is printed, and its figures; `eye_height_1e12_mv` is the least height over every alignment (each at its own
sampling phase), printed with its own alignment (`eye_height_agg_edge_offset_ps`, `eye_height_agg_bit_phase`), and
the height at the least margin's alignment beside it (`eye_height_margin_alignment_1e12_mv`): the least margin and
the least height need not fall at one alignment (the model's selftest checks the least against each alignment run
alone). Because the aggressor's bits are independent of the victim's, a whole-bit shift moves no statistical
eye: both bit phases give the same figures and the tie is printed as 0.

## Tests
- `make -C model selftest`: 28 checks (bilinear DC gain, a stage at 5 GHz against `|H(jw)|`, the summer's pole,
  PRBS7/PRBS9, an ideal channel gives the PRBS back in q and e, garbled text refused; the 7-bit trims: a 64-entry
  `trim_v`, `trimo_v` or `trimx_v` refused, the default trim codes 64 reading entry 64, codes 0 and 127 taken and 128
  refused; the chain's delay: a 7.3 ps delay moves the pulse's edge and its main cursor by 7.3 ps, a negative sum
  counts as 0, the delays given in part or beyond a quarter UI refused; the statistical eye's least height over the
  aggressor's alignments against each alignment run alone). `tests/test_chaindelay.py`: the measurement's known answers and rx_stateye's
  sampling phase moving by the delay at the codes (each stage's list read at its own code).
- `.venv/bin/python -m pytest -q tests/test_model.py`: an ideal channel and flat stages give the PRBS7 back
  (and the words read with q31 earliest do not); `e[k]` is bit `8k + e_pos` for e_pos 0, 2, 6, 10 (the other order
  and a neighbouring bit are caught); the error slicer's level sign; twice `tap_v` changes the summer by twice,
  a previous 1 lowers it; trims and offset drift move the even decisions only, each slicer's own trim list its own
  slicer, the default trim code 64 reads 0 V; the trims' 7-bit codes (0 and 127 taken, 128 and -1 refused in rx_run
  and rx_stateye, tap 64 refused, code 100 reads its own entry); idle gives noise; seeded runs repeat; garbled files
  (non-number, missing key, short lists, 6-bit trim lists of 64 entries, an unknown key, ui_s = 0, two words) fail in
  both executables with the key's name; the statistical eye's known answers (no ISI with 1 and 2 mV of noise,
  a 30 % post-cursor with no, half, full and wrong-signed tap, two post-cursors in peak distortion and at 1e-12,
  the worst aggressor edge for a blip at three places, a trim at code 100 in the bathtub and the sampling phase);
  the DPI entry points from a C program, the trims at 127, 0 and 128 among its calls (47 tests).

## Figures
Model, stand-in parameter file `tests/cases/model/standin_tt.params` (a hand-written test input, not a
characterisation), uncommitted tree on top of 023bd89:
`model/build/rx_stateye tests/cases/model/standin_tt.params --c1 36 --c2 36 --tap 24` (the trims at their mid code
64): h1 -12.0 mV, agg_edge_offset_ps 68.75, margin_1e12_ui 0.2891, eye_height_1e12_mv 10.4 (the least over the
aggressor's alignments, at edge offset 62.5 ps), eye_height_margin_alignment_1e12_mv 23.3, eye_height_best_1e12_mv
25.2, eye_height_pd_mv 33.6, sample_phase_ps 345.31, noise 1 mV rms, jitter 0.5 ps rms.
These say nothing of the slice until the characterisation writes the corner's file.

## Not done
- No parameter file from the block runs yet: every figure above is from the stand-in.
- The statistical eye ignores error propagation in the DFE, and treats an input under the slicer's
  sensitivity as an error.
- The time-domain model (the logic's bench, rx_run) has no clock recovery: its sampling phase follows the CTLE
  codes' main cursor, while rx_stateye, the AMI's GetWave and the lane sample at the statistical eye's
  `sample_phase_ps` at the codes found (within a few ps of the cursor on the recorded tt parameter set at
  the codes trained there).
