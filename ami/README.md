# ilinkctlerx_rx: the IBIS-AMI receiver

The model's source (`model/params.cpp`, `model/rx_model.cpp`, `model/stateye.cpp`) and `ilinkctlerx_rx.cpp`,
built by g++ into one shared library: `make -C ami` gives `ami/build/ilinkctlerx_rx.so` with
`ilinkctlerx_rx.ami` and `ilinkctlerx_rx.ibs` copied beside it (`g++ -std=c++17 -O2 -fPIC -shared
-fvisibility=hidden`, no `-march=native`; only AMI_Init, AMI_GetWave and AMI_Close are exported).

## Parameters (`Model_Specific`, all Usage In)
| name | format | what |
|---|---|---|
| `params_file` | String, default `ilinkctlerx_tt.params` | the corner's parameter file (the model's format), path as the host sees it |
| `corner` | List tt ss_hot ss_cold ff_cold | the corner the file must name |
| `ctle1_code`, `ctle2_code` | Range 36 0 63 | stage codes rs + 8 cs |
| `dfe_mode` | List fixed off | fixed: h1 = the file's `tap_v[tap_code]`; off: no feedback |
| `tap_code` | Range 32 0 63 | the tap DAC code |
| `os_code` | Range 64 0 127 | the offset DAC code |
| `trime_code`, `trimo_code` | Range 32 0 63 | the even and odd slicers' trims |

Reserved: AMI_Version "7.1" (Info, String), Init_Returns_Impulse True, GetWave_Exists True,
Max_Init_Aggressors 1. No Use_Init_Output.

## AMI_Init
Each row of the impulse matrix (the victim first, then one row per aggressor, V/s) goes through ctle1, ctle2,
ugbuf and the summer's main path at their codes, in place, the main path delayed by the chain's excess delay at those
codes when the parameter file gives it (`ctle1_delay_s`, `ctle2_delay_s`, `buf_delay_s`, `sum_delay_s`: the model's
`Chain`, model/README.md), so the returned rows, `sample_phase_ps` and GetWave's clock carry the transistors' phase, the
one the model bench prints and the lane's clocks take. The stages run at the host's sample interval split
into steps of at most UI/64, the input interpolated linearly between the host's samples. From the returned rows
(pulse = the impulse integrated over one UI, one UI of +-1 a bit) the statistical eye at 1e-12 is worked out with
the DFE, every aggressor row at the host's alignment and the parameter file's noise and jitter;
AMI_parameters_out: `(ilinkctlerx_rx (eye_height_1e12_mv X)(eye_height_pd_mv X)(margin_1e12_ui X)(sample_phase_ps X)
(cursor_phase_ps X)(h1_mv X)(noise_v_rms X)(jitter_s_rms X)(aggressors N))`: the height at the sampling phase, which
is the statistical eye's (the centre of the opening common to both paths, as rx_stateye's), beside the main
cursor's phase. The returned impulse holds the linear stages only: the DFE is a decision
feedback and acts in GetWave.

## AMI_GetWave
The pad waveform through the same chain, then the half-rate DFE: at `t_j = j UI + phi` (phi the statistical
eye's sampling phase modulo UI, `sample_phase_ps`; it was the main cursor's phase before) the even (j even) or odd summer is sliced, and its decision feeds the other
summer with the model's timing (slicer_ckq_s, dfe_loop_s). The returned waveform is the input of the slicer of
the nearest instant less its threshold, `y_main + sum_k (os_v + off_buf_v) - h1 g_other + sum_k off_path -
trim_v[trim_path]`, so that a host's eye about 0 V at the clock times is the slicer's. clock_times holds
`t_j - UI/2`, ended by -1. No noise or jitter is added (the host adds its own).

## Errors
A garbled parameter string, an unknown or out-of-range parameter, a missing or garbled parameter file, a corner
that does not match, a zero or non-integer sample interval, a bit time other than the model's UI, an empty
impulse, an absurd row size (more than 1e7) or aggressor count, or a non-finite sample: AMI_Init returns 0 with
the reason in `msg` and no memory; AMI_GetWave returns 0 with the reason in AMI_parameters_out; AMI_Close(NULL)
returns 0. No exception crosses the C boundary.

## Tests
`python -m pytest -q tests/test_ami.py` with pyibis-ami 10.1.0 installed (25 tests): the .ami and .ibs parse
with no message; AMI_Init equalises the aggressor row (equal to the victim row of a call given it as the
victim) and the eye with it is lower than without; AMI_Init's eye agrees with `rx_stateye --edges 1` within
5 %; AMI_GetWave on 1016 bits of PRBS7 (with the PRBS9 aggressor) through the parameter file's channel decides
800 bits with no error, in one call and in calls of 127 bits; dfe_mode off changes the wave; 15 bad AMI_Init
calls and the bad AMI_GetWave and AMI_Close calls return errors with messages through ctypes; with no noise
and no jitter, AMI_GetWave's slicer input at the instants is within 1.5 mV of the DPI model's (0.73 mV worst
over 599 instants; model, stand-in parameter file, uncommitted tree on top of eb0d17c) with the same decisions.

## Not done
The shipped corner tables (one parameter file a corner) come from the characterisation runs; until then the
tests use the stand-in parameter file of tests/cases/model (a hand-written test input).
