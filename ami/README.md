# ilinkctlerx_rx: the IBIS-AMI receiver

The model's source (`model/params.cpp`, `model/rx_model.cpp`, `model/stateye.cpp`) and `ilinkctlerx_rx.cpp`,
built by g++ into one shared library: `make -C ami` gives `ami/build/` (`g++ -std=c++17 -O2 -fPIC -shared
-fvisibility=hidden`, no `-march=native`, libstdc++ linked dynamically; only AMI_Init, AMI_GetWave and AMI_Close are
exported). It needs glibc 2.34 or later and a libstdc++ of gcc 11 or later ("Platform" below).

## The package a board team takes: `ami/build/`
| file | what |
|---|---|
| `ilinkctlerx_rx.ibs` | the receiver's pins (`1p`/`1n`, one differential pair), its analog load and the [Algorithmic Model] line |
| `ilinkctlerx_rx.ami` | the parameters, their defaults (the codes the logic trained at tt) and descriptions |
| `ilinkctlerx_rx.so` | the library (Linux, x86-64; glibc 2.34 or later, the system's libstdc++ of gcc 11 or later) |
| `ilinkctlerx_tt.params`, `ilinkctlerx_ss_hot.params`, `ilinkctlerx_ss_cold.params`, `ilinkctlerx_ff_cold.params` | one parameter file a corner (the model's format) |

Load the .ibs in the host (pyibis-ami, PyBERT or any IBIS-AMI 7.1 host); the defaults run as they are: corner tt,
its parameter file (read from the library's own folder, never from the host's working directory), its trained
codes. For another shipped corner set `corner` alone: the library then reads that corner's own file and its trained
codes (the codes' default, -1, is the file's trained code, from its header; the table below). A code set to 0 or more
overrides the trained one. A parameter file of another corner (one of the specification's range that is not
shipped, written in the model's format) is given in `params_file` with its own corner's name in `corner`.

### The parameter files
Each is the model bench's `params.txt` of one corner of one sign-off run, copied unchanged after a header that names
the run: `# run:` (the command, and where in its run folder the file was), `# corner:`, `# commit:` (a committed
tree) and the codes the logic's training found on the model at that corner (the lane bench's command.log).
`scripts/ami_params.py REPO COMMAND` writes them (REPO the tree the run was made in, e.g. the clean clone of
`.ci/run`); it refuses a tree with uncommitted changes, a file of another commit or corner, a missing file or code, a
code wider than its bus and a file whose trim lists (`trim_v`, `trimo_v`, `trimx_v`) are not 128 entries (the 7-bit trims).
The shipped files: `.ci/run` of commit 0f9b196 (a clean clone, committed tree, on this machine's 8 cores), the model
bench's files under `build/signoff/ilinkctlerx/spec/lane/CORNER/model/params.txt` of that run (the lane's copy of the
corner's one model bench run, py/ilink/modelstep.py), written by `scripts/ami_params.py CLONE .ci/run`.

Trained codes (the logic on the model, that run's lane command.log; ctle code = rs + 8 cs; the trims are 7-bit codes,
64 zero; the offset codes those of the offset loop's rerun at the chosen CTLE codes):

| corner | ctle1_code | ctle2_code | tap_code | os_code | trime_code | trimo_code |
|---|---|---|---|---|---|---|
| tt | 58 | 56 | 4 | 64 | 62 | 63 |
| ss_hot | 58 | 58 | 1 | 63 | 64 | 65 |
| ss_cold | 56 | 56 | 2 | 63 | 64 | 63 |
| ff_cold | 56 | 56 | 14 | 64 | 62 | 62 |

Agreement with the model: tests/test_ami_package.py runs AMI_Init on each shipped file's own channel (its pad pulses
`pulse_victim_v`, `pulse_fext_v` times `tx_amp_v` as the host's impulse rows) at its trained codes and compares it with
rx_stateye on the same file (the tt file at 128 samples a bit and 8 edge offsets: the same eye, margin, phase and
h1 to the printed digits). For the files of c81c5d0 (older codes) the same comparison against that run's own
rx_stateye.log at 64 edge offsets agreed to the printed digits at 128 samples a bit, and was 1.3 to 7.8 % lower at 32;
it was not made again for these files. Since 35562cf, eye_height_1e12_mv is the least height over the aggressor's
edge offsets (rx_stateye and AMI_Init alike), with the height at the least margin's offset beside it.

### The .ibs
`Model_type Input`, one model for both pins of the pair (`[Diff Pin] 1p 1n`). Each leg is rx_term
(`blocks/rx_term.sp`): 50 ohm (rppd) to the termination's common mode vcm = 0.86 vcc (2.15 V at 2.5 V), so 100 ohm
differential; the [GND Clamp] table is that line (typ 50 ohm to 2.15 V, min 55 ohm to 2.0425 V, max 45 ohm to
2.2575 V: rppd +-10 % and vcc 2.375 / 2.625 V); the [Power Clamp] carries no current (the ESD diodes stay off within
the input's swing). `C_comp` 0.26 pF: the pad's 200 fF (an estimate: the kit's bondpad model is empty) and the two
ESD diodes' 30 fF each (rx_term's estimate). pyibis-ami reads 50.0 ohm and 0.26 pF from it. The host's channel
impulse (AMI_Init's input) is the differential voltage at the pads with that load.

## Parameters (`Model_Specific`, all Usage In)
| name | format | what |
|---|---|---|
| `params_file` | String, Value "" | empty: the corner's own file `ilinkctlerx_CORNER.params`, read from the library's own folder alone (found with dladdr when the library is loaded; a copy in the host's working directory is never read instead); another file may be named: an absolute path, or a relative one looked up in the host's working directory, then beside the library (a name both places hold as different files is refused, naming both). The message names the full path of the file read |
| `corner` | List tt ss_hot ss_cold ff_cold, default tt | the corner: picks its file (when `params_file` is empty), which must name it on its `corner =` line (a mismatch is refused, naming the corner's own file), and its trained codes. Any corner name (1 to 64 letters, digits and `_`) is taken when the file read names it: the List is the shipped files' corners; a file given in `params_file` may be of any corner, sent with that name (a name that is not one, such as `../tt`, is refused) |
| `ctle1_code`, `ctle2_code` | Range -1 -1 63 each | stage codes rs + 8 cs; -1: the file's trained code |
| `dfe_mode` | List fixed off | fixed: h1 = the file's `tap_v[tap_code]`; off: no feedback |
| `tap_code` | Range -1 -1 63 | the tap DAC: unipolar, code 0 is no tap, h1 grows with the code (`tap_v[63]` about 169 mV at tt, 161 to 172 mV over the four corner files); -1: the trained code |
| `os_code` | Range -1 -1 127 | the offset DAC at the buffer: offset-binary, 64 the middle (0.4 mV), code 0 +125 mV, 127 -123 mV at the summer input at tt (`os_v`; +109 to +141 and -107 to -139 mV over the four corner files); -1: the trained code |
| `trime_code`, `trimo_code` | Range -1 -1 127 | the even and odd slicers' trims, 7 bits: offset-binary, 64 is zero, a higher code raises the slicer's threshold; the shift per code is the corner file's `trim_v` and `trimo_v` (128 entries each; entries 0 and 127 bound the range); -1: the trained code |
| `agg_edges` | Range 64 1 128 | Init's eye sweeps each aggressor row's edge offset over one UI in this many steps and keeps the worst (the model bench's 64); 1: the host's alignment alone |

The defaults are -1 for every code, so the corner's trained codes of the table above stand (the mV figures: the tt
file); a file whose header names no trained codes (one of the user's own) refuses -1 with a message: give the codes.
A parameter absent from the string (a direct caller's; a host sends every one) takes the model's mid-scale code
(ctle 36, tap 32, os 64, trims 64, as rx_stateye), params_file the corner's own (tt when no corner is given) and
agg_edges 1. Reserved: AMI_Version "7.1" (Info, String), Init_Returns_Impulse True,
GetWave_Exists True, Max_Init_Aggressors 1. No Use_Init_Output.

## AMI_Init
Each row of the impulse matrix (the victim first, then one row per aggressor, V/s) goes through ctle1, ctle2,
ugbuf and the summer's main path at their codes, in place, the main path delayed by the chain's excess delay at those
codes when the parameter file gives it (`ctle1_delay_s`, `ctle2_delay_s`, `buf_delay_s`, `sum_delay_s`: the model's
`Chain`, model/README.md), so the returned rows, `sample_phase_ps` and GetWave's clock carry the transistors' phase, the
one the model bench prints and the lane's clocks take. The stages run at the host's sample interval split
into steps of at most UI/64, the input interpolated linearly between the host's samples. From the returned rows
(pulse = the impulse integrated over one UI, one UI of +-1 a bit) the statistical eye at 1e-12 is worked out
(model/stateye.cpp, rx_stateye's) with the DFE, each slicer's threshold (its own trim transfer, `trim_v` or
`trimo_v`, and its measured offset `off_even_v` or `off_odd_v`, with `os_v` and `off_buf_v`), every aggressor row's
edge offset swept over one UI in `agg_edges` steps (the worst kept; its bit phase is not swept: the bits are
independent, it moves no eye) and the parameter file's noise and jitter;
AMI_parameters_out: `(ilinkctlerx_rx (eye_height_1e12_mv X)(eye_height_agg_edge_offset_ps X)
(eye_height_margin_alignment_1e12_mv X)(eye_height_pd_mv X)(margin_1e12_ui X)(sample_phase_ps X)
(cursor_phase_ps X)(h1_mv X)(noise_v_rms X)(slicer_noise_v_rms X)(jitter_s_rms X)(aggressors N)(agg_edges N)
(agg_edge_offset_ps X))`: the least height over the aggressor's edge offsets, each at its own sampling phase, which
is the statistical eye's (the centre of the opening common to both paths, as rx_stateye's), with the offset that
gives it, and the height at the least margin's offset beside it (the two offsets may differ); the main cursor's
phase; the edge offsets swept (1 with no aggressor row) and the one of the least margin (`agg_edge_offset_ps`). msg
names the parameter file read, its run and commit (its header's first `# run:` and `# commit:`) and the codes.
The returned impulse holds the linear stages and, in the victim's row, the DFE's tap as an ideal decision (dfe_mode
fixed): an impulse of area -h1 (1 - r) at the sampling phase plus UI/2, and -h1 r two UI later (r the feedback not
yet settled at the next instant, as in the statistical eye), so that a host working from Init alone (a statistical
eye, where the host may run no DFE of its own for an AMI model: PyBERT 11.2 turns its own off, "Hosts" below) sees the previous bit's h1 taken off the next instant's UI.
The aggressor rows carry none. GetWave does not use the row: it applies the DFE from its own decisions. On the
stand-in's channel (tests/test_ami.py) the Init-only eye (the bits convolved with the returned row, sampled at Init's
phase) and GetWave's eye on the same 1016 bits of PRBS7 agree within 20 % (the test's bound; without the DFE in the row
they are more than 20 % apart).

## AMI_GetWave
The pad waveform through the same chain, then the half-rate DFE: at `t_j = j UI + phi` (phi the statistical
eye's sampling phase modulo UI, `sample_phase_ps`) the even (j even) or odd summer is sliced, and its decision feeds
the other summer with the model's timing (slicer_ckq_s, dfe_loop_s). The returned waveform is the input of the slicer
of the nearest instant less its threshold, `y_main + sum_k (os_v + off_buf_v) - h1 g_other + sum_k off_path -
trim_path_v[trim_path]`, so that a host's eye about 0 V at the clock times is the slicer's; across the clocks'
crossing (the middle half of the UI between two instants) the two summers' are blended linearly, so the host gets
one continuous waveform (the summers differ by their feedback and thresholds, up to 2 h1: switching at the midpoint
stepped the output by tens of mV and put a host's zero crossings there); within UI/4 of an instant it is that
instant's summer alone. clock_times holds
`t_j - UI/2`, ended by -1; the first instant's is left out when it would be negative (phi under UI/2), since a host
reads a negative entry as an end mark (that instant is still sliced). No noise or jitter is added (the host adds its own). Its AMI_parameters_out is the root
alone, `(ilinkctlerx_rx)`: PyBERT 11.2's GetWave mode reads every entry a GetWave returns as an adaptive figure of
its own and stops on any other (it stopped on the `h1_mv` this library returned before), so the model's figures,
`h1_mv` among them, are AMI_Init's output only (PyBERT 11.2 shows none of them: "Hosts" below).

## Platform
Linux x86-64, glibc 2.34 or later, libstdc++ with GLIBCXX_3.4.29 (gcc 11's) or later: RHEL 9 (glibc 2.34, gcc 11)
and Ubuntu 22.04 (glibc 2.35, gcc 12) and later. The minimum comes from the symbol versions of the library built from
this tree here (g++ 12.4.0, Debian glibc 2.41), `objdump -T ami/build/ilinkctlerx_rx.so | grep GLIBC_`: the newest are
GLIBC_2.34 (`dladdr`), GLIBC_2.33 (`stat`), GLIBC_2.29 (`exp`, `log`), GLIBC_2.14 (`memcpy`), the rest GLIBC_2.3
and 2.2.5; GLIBCXX_3.4.29 (`std::__throw_bad_array_new_length`, from gcc 11's headers) and 3.4.26. tests/test_ami.py
reads them again (`test_the_library_loads_on_glibc_2_34`). Built that way before, the library needed glibc 2.38:
g++ defines `_GNU_SOURCE`, under which glibc 2.38's headers turn `strtol` into `__isoc23_strtol@GLIBC_2.38`, and
`fmod` and `hypot` bound to `fmod@GLIBC_2.38` and `hypot@GLIBC_2.35`. Now integers are parsed with `std::from_chars`
(header-only), and `fmod` and `hypot` are bound to their `GLIBC_2.2.5` versions (`.symver` in ilinkctlerx_rx.cpp:
the entry points every x86-64 glibc has, which on this glibc run the same functions with the old error handling;
the arguments here are finite, the divisor > 0). On this machine the library's results did not move: AMI_Init's
output string, the returned matrix and GetWave's wave and clock times from the four shipped corners' defaults, on a
two-pole channel with an aggressor, were bit-identical between the builds of acd9509 and of its parent 776a86c
(a one-off comparison, not a test). The library was not loaded on an
older host here: the minimum is read from the symbol versions alone. Below 2.34 `dladdr` and `stat` would need older
entry points too, and the libstdc++ of gcc 11 is needed anyway (a static libstdc++ inside a library broke a host's
`std::ostream`): not done.

## Hosts
pyibis-ami 10.1.0 hosts the library in tests/test_ami.py and tests/test_ami_package.py (the figures there are the
tests'). PyBERT 11.2 (PyPI `pipbert`) is not among the project's requirements and no make target or test runs it.
It was run on this package as a board team would use it, in a run outside this repository's make targets; its
command, commit and logs are not in this repository, and it was not rerun for this tree (it was made on an
earlier build of the package, before the corner names, the file lookup, the refusals and the glibc minimum above
changed). In that run both
of PyBERT's modes ran from the package's defaults, unpatched, with 0 errors in 10,160 bits; its Init-only figures
were within 1.7 to 5.8 % of its GetWave ones; every bad input tried (jitter in ns, FIFOs, NaN, 2^40 rows,
truncated files) was refused in under 0.01 s. PyBERT 11.2 shows none of AMI_Init's output parameters
(`eye_height_1e12_mv`, `margin_1e12_ui` and the rest): its own decoding of the string fails (it calls `.decode` on
a `str`), so a PyBERT user sees the model's statistical eye nowhere in PyBERT; pyibis-ami's
`AMIModel.ami_params_out` has them. PyBERT turns its own DFE off when an AMI Rx is selected, so its Init-only mode
has only the DFE that the returned victim row carries.

## Limits
Refused before any work is done (each refusal takes well under a second):
- sample interval: a number, from UI/1024 to UI/2, an integer number of them a bit (1e-6 relative); bit time the
  parameter file's UI within 0.1 % (100 ps), at most 1 us;
- impulse matrix: 2 to 1e7 samples a row, 0 to 64 aggressors, every sample finite and at most 1 kV in one sample
  interval (|h| dt <= 1e3 V); the pulses and the eye worked out from it finite;
- the work: `row_size x k x (1 + agg_edges x aggressors) <= 1e6`, k the internal steps a host sample
  (ceil(64 / samples a bit)): at most about 10 s of one core (measured, CPU s of one core, the tt file, an impulse
  with a noise floor so that every cursor counts: 6.8 s for 7600 samples at 32 a bit with one aggressor at 64
  edges, 4.6 s for 124000 samples with one at agg_edges 1, 8.7 s for 499000 samples with none). At 32 samples a bit that is 24 ns of impulse with one
  aggressor at agg_edges 64, 390 ns at agg_edges 1, 1.56 us with no aggressor; a longer impulse is refused with the
  work and the bound as exact integers (`work 1000064, beyond the bound 1000000`; shorten the impulse or lower
  agg_edges);
- the parameter file: a regular file (a FIFO, a device such as /dev/zero or a directory is refused without being
  opened), at most 4 MiB, each line at most 1 MiB, text (no NUL byte), not empty, each value in its physical range
  (model/README.md, "The parameter file": jitter at most UI/20, noise at most 50 mV, the slicer's and the loop's
  times at most one UI) (model/params.cpp); its messages name the file's full path and the line of the key (also
  for the ranges checked once the whole file is read; a missing key has no line), and a message about a parameter
  of the host's string says it comes from AMI_parameters_in (the .ami's Model_Specific);
- GetWave: at most 1e8 samples a call, each finite and within 1 kV.

## Errors
A garbled parameter string, an unknown or out-of-range parameter, a missing, empty, binary, oversized or garbled
parameter file, a corner that does not match, an input beyond the limits above: AMI_Init returns 0 with the reason in
`msg` and no memory, AMI_GetWave returns 0; both put `(ilinkctlerx_rx (error "..."))` in AMI_parameters_out and print
the reason on stderr. Once the call's sizes have passed every bound (AMI_Init: row_size, aggressors, the samples a
bit and the work bound; AMI_GetWave: wave_size), a refusal zeroes the host's buffer (the impulse matrix; the
waveform, and clock_times[0] = -1), so a host that ignores the return code (pyibis-ami 10.1 does) sees no signal
rather than an unequalised channel: that is the buffer a successful call writes. A call refused by a bound on its
sizes, or before they could be checked (a bad sample interval, a garbled parameter string), writes nothing into
the matrix: the size the host claimed is what was refused, and a host whose buffer is shorter than its claim
(row_size x (1 + aggressors)) would be written past its end. Such a host then sees its own unequalised impulse, with
the error in AMI_parameters_out and on stderr.
AMI_Close(NULL) returns 0. No exception crosses the C boundary. A GetWave call refused leaves the model's state as it
was.

## Tests
`python -m pytest -q tests/test_ami.py tests/test_ami_package.py tests/test_ami_params.py` with pyibis-ami 10.1.0
installed:
- test_ami.py: the .ami and .ibs parse with no message (the .ami's defaults are the shipped tt file's trained
  codes; the .ibs gives 50 ohm and 0.26 pF); AMI_Init equalises the aggressor row (equal to the victim row of a call
  given it as the victim) and the eye with it is lower than without; AMI_Init's eye agrees with `rx_stateye --edges
  1` within 5 %; AMI_GetWave on 1016 bits of PRBS7 (with the PRBS9 aggressor) through the stand-in parameter file's
  channel decides 800 bits with no error, in one call and in calls of 127 bits; dfe_mode off changes the wave; 22
  bad AMI_Init calls (among them trime_code and trimo_code 128) and the bad AMI_GetWave and AMI_Close calls; the
  trims' 7-bit codes (127 and 0 taken and named in msg; a parameter file with a 64-entry trim_v or trimo_v refused
  naming the key and its line); the returned row with dfe_mode fixed is the
  one of dfe_mode off less h1 (1 - r) one UI after the sampling phase and h1 r three UI after; the Init-only eye
  within 20 % of GetWave's on the same bits; GetWave's output with the DFE steps no more than 1.5 times the DFE-off
  output's largest step (one continuous waveform); seven values out of their range in the parameter
  file (jitter of 1 ns and 1 us rms, noise of 1 V in the chain and in a slicer, a slicer time constant and a loop of
  1 s, a clock-to-q of 1 ns), each refused naming its key and its line in under a second, and the stand-in's own
  values accepted; a pulse_fext_v shorter than pulse_victim_v refused with its line, a missing sum_p_hz with no line,
  a code out of range in the string named as the host string's; codes that are not integers (`3x`, 20 digits) and
  corners that are not names refused; the library's symbol versions at most GLIBC_2.34 and GLIBCXX_3.4.29;
  a FIFO as the parameter file refused at once (the call in a child process, so that a blocking library fails the
  test rather than hanging it); GetWave's output parameters the root alone; no negative clock time with the sampling
  phase under UI/2 (the impulse delayed by 75 ps; one entry fewer than undelayed); GetWave's slicer input within 1.5 mV of the DPI
  model's with the same decisions (both trims at code 72, off the mid code).
- test_ami_package.py: AMI_Init from the .ami's own defaults (the parameter string pyibis-ami builds) returns 1 with
  an open eye on a lossy two-pole channel written by the test (and its aggressor), the tt file found beside the
  library, and the 64-edge sweep no better than the host's alignment; the same through pyibis-ami's host (the .ibs's
  executable) decides 300 bits of PRBS7 with no error; tap code 0 is no tap and h1 grows with the
  code; AMI_Init on the tt file's own channel at 128 samples a bit is rx_stateye's eye to its digits (8 edges);
  each corner's file names its run, corner and commit, holds no machine path and opens the eye with its own
  codes; the four files come from one run; corner alone switches to that corner's file and trained codes (the same
  figures as the file and codes given explicitly); a corner not the file's is refused naming the corner's file; a
  garbled ilinkctlerx_tt.params (and another ilinkctlerx_ss_hot.params) in the working directory is not read with
  params_file empty (the shipped files' figures, their full paths in the message); an explicit relative file is
  named in full, and a name held by the working directory and the library's folder as different files refused; a
  file of a corner not shipped (ff_hot) loads given explicitly and gives the tt file's figures, corners that are not
  names (`ff hot`, `../tt`, `tt.params`, empty, 65 characters) are refused, and corner ff_hot with params_file empty
  is refused naming the full path it would read; each slicer's input less its threshold on the stand-in is
  -(code - 64) x 0.5 mV at trim codes 100/30, 127/0, 0/127 and 64/64; the odd slicer's trimo_v and each slicer's offset move its own
  path's slicer input by the expected volts and not the other's; 25 bad inputs (sample intervals of 1e-30 s, 0,
  negative, NaN, inf, 2 UI, 1 UI, a non-integer; a bit time not the UI, in ps; 1e308, -1e308, NaN and inf in the
  impulse; /dev/zero and a directory (not a regular file), missing, empty, binary, over 4 MiB, a 1.5 MiB line, garbled; 2^18 samples with
  one aggressor at 64 and at 1 edge, 2^15 samples with 64 aggressors) each return 0 in under a second with the
  message and the error in AMI_parameters_out, the matrix zeroed, or untouched for the 11 refused by a size bound
  or the sample interval; a host's 800 samples and a guard region after them, under a claim of 2 x 250016 samples
  (the work bound) and under a bad sample interval or a garbled string, are not written at all, while a refusal at
  the bound itself (2 x 250000, a missing file) zeroes exactly the 500000 samples claimed; the work bound's
  message gives 1000064 and 1000004 against 1000000; a good call after a failed one is unchanged; bad
  GetWave samples are refused with the wave zeroed and the state kept.
- test_ami_params.py: the generator on a run tree made by the test (header with 7-bit trim codes, the file unchanged
  after it, read by AMI_Init; an uncommitted tree, another commit, another corner, a missing file, a missing or bad
  code (tap 64, trimo 128) and a file with a 64-entry trim list refused).

## Not done
- The statistical eye's work grows with the impulse's length: a host that passes a long impulse (hundreds of ns
  with an aggressor) must shorten it or lower agg_edges (refused with the bound, not run for minutes).
- The .ibs's analog load is a per-leg 50 ohm to a fixed 2.15 V (vcm's own 300 ohm source and 4 pF are not in it:
  they carry only the common mode); its C_comp is an estimate (the pad) plus rx_term's estimate of the ESD diodes.
- The library is built for Linux x86-64 only (no Windows or 32-bit executable in the .ibs), for glibc 2.34 and
  later ("Platform"); it was not loaded on an older glibc here.
- The .ami's `corner` is a List of the shipped files' corners: a host that offers only that List can't send the
  name of another corner, so a file of another corner in `params_file` is refused there (its corner is not the one
  sent); a direct caller (py/ilink/amicmp.py, the lane's comparison) sends the file's own corner.
- PyBERT 11.2's figures ("Hosts") come from a run outside this repository's make targets, not rerun for this tree.
