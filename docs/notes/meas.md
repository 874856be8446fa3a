# Measurement code (py/ilink)

The lane script sends a PRBS through the bench transmitter and the channel into the transistor
lane, reads the deserialised words, counts every bit, measures the eyes at the two half-rate DFE
summer outputs and the energy per bit. These modules do the arithmetic; they use numpy and the
standard library only. Tests: `python -m pytest -q tests/test_prbs.py tests/test_pwl.py
tests/test_wave.py tests/test_eye.py tests/test_energy.py` (pytest.ini puts `py` on the path);
two of them run ngspice on tiny resistive decks.

## prbs.py: sequences, words, alignment, error count
- `prbs(order, nbits, seed)`: PRBS7 (x^7 + x^6 + 1, b[n] = b[n-7] ^ b[n-6]) and PRBS9
  (x^9 + x^5 + 1, b[n] = b[n-9] ^ b[n-5]) from a Fibonacci register holding the last N output
  bits. The seed (1 .. 2^N - 1) gives the N bits before the first output: seed bit j is b[-1-j].
  Zero, negative or too wide seeds raise. The victim lane carries PRBS7, the aggressor PRBS9 with
  its own seed.
- `words_to_bits(words, width=32)`: q[k] is bit k of a word, and **q[0] is the earliest bit** of
  each word; words are concatenated in order. `bits_to_words` is the inverse.
- `align(received, sent, max_latency)`: latency L means received[i] == sent[i - L]. Every L in
  0 .. max_latency is scored by its mismatches on the same received window (indices
  max_latency .. min(len) - 1, so bits before the data arrives are never scored). Returns
  (L, errors, bits scored). Raises when the window is under 64 bits, when the best L leaves more
  than 5 % errors (no alignment: garbage, wrong bit order, inverted data), or when two offsets tie
  (max_latency must stay below the sequence period, 127 for PRBS7).
- `compare(received, sent, latency)`: (errors, bits compared) over every bit that has a partner.
- Tests: the first PRBS7 bits from seed 0x7F by hand; the recurrences; period 127 / 511, 64 / 256
  ones per period, longest runs of ones 7 / 9 (zeros 6 / 8); seeds give shifted copies; bad
  seeds and orders raise; q[0]-first packing round trip; zero errors, and one planted error
  counted as exactly 1; latency found for L = 0, 1, 5, 37, 100 behind random leading bits; a
  bit-reversed word order gives > 30 % errors and no alignment; random data, a tie (L and L + 127)
  and all-zero data raise; empty input, values other than 0/1 and a short window raise.

## pwl.py: NRZ waveform and bench transmitter
- `nrz_pwl(bits, ui, t_edge_10_90, v_low, v_high, t0)`: bit k spans [t0 + k ui, t0 + (k+1) ui].
  Each transition is one linear ramp centred on the bit boundary, 50 % at the boundary, with full
  duration t_edge_10_90 / 0.8 so that its 10-90 % time is t_edge_10_90. The ramp must be shorter
  than a UI.
- `write_pwl(path, t, v)`: ngspice has no `PWL file=`; the file holds the points as continuation
  lines `+ <t> <v>` (two numeric columns after the mark), read by an inline pwl:
  `vtxp txp_emf vss pwl(` / `.include tx_p.pwl` / `+ )`. Times must increase strictly.
- `transmitter_pwl(bits, ui=100 ps, t_edge_10_90=30 ps, v_cm=0, leg_emf=0.4, t0=0)` returns
  (t, e_p, e_n), the leg EMFs, p high for a one. Each leg sits behind 50 ohm (`TX_RSOURCE`). Into
  a matched 100 ohm differential load the differential EMF of +-0.8 V divides by
  100 / (50 + 100 + 50): +-0.4 V across the load, the specification's 800 mVppd; each leg EMF
  swings +-400 mV open circuit around v_cm and each pin +-200 mV across its 50 ohm.
- Tests: on the points, 10-90 % = 30 ps and 50 % at the boundary, levels at every bit centre;
  bad bits, a ramp longer than a UI and non-increasing times raise; leg polarity and v_cm. An
  ngspice deck (two 50 ohm legs into 50 ohm each to ground) reads both files: the differential is
  +-400 mV, each pin +-200 mV, the voltage at two chosen times is right, and four edges measure
  30 ps 10-90 within 1 ps with 50 % at the boundary within 1 ps. Taking the ramp as the 10-90
  time (24 ps) or as a 20-80 time (40 ps) fails this test.

## wave.py: ngspice wrdata files
- `read_wrdata(path, names, single_scale=False, header=False)`: ascii `wrdata` of k vectors has 2k
  columns `t v1 t v2 ...` (k + 1 with `set wr_singlescale`). Returns {"t": time, name: values}.
  Raises on a missing file, no data, a wrong column count, a non-number or non-finite field,
  time columns that differ, and time that does not increase strictly.
- `sample(t, v, times)`: linear interpolation, raising outside [t0, t_end].
- Tests: a file written by the test read back exactly, interpolated values, the single-scale and
  header forms, and each failure above.

## eye.py: eye height and width at a decision path
- Decisions at t_k = t_s + k T (T = 200 ps for a half-rate summer), known bits d_k from the
  aligned PRBS. h(x) = min of v(t_k + x) over d_k = 1 minus max over d_k = 0, in volts (negative
  when closed or inverted). Eye height = h(0).
- Eye width: x scanned from -0.5 UI to +0.5 UI in 1 ps steps (both settable); from x = 0 the scan
  walks out on each side while h > 0, and the edge is the linearly interpolated zero of h between
  the last open and first closed step, or the scan limit (flagged `clipped_left/right`). Width =
  (right - left) / UI; 0 when h(0) <= 0. The returned `Eye` holds the whole scan (offsets,
  heights) for a margin plot, the ones minimum and zeros maximum at t_s, and the sample counts.
- Raises on t and v of unequal length, fewer than 8 decisions, no one or no zero, an instant of the
  scan outside the waveform.
- Tests: a triangle eye (linear between bit centres, post-cursor ISI b on amplitude a, PRBS7,
  half-rate sampling) with the hand answer height 2a(1 - b), width 1 - b/2 UI, left edge
  -(1 - b)/2 UI and h at -20 ps; the same width at 1 ps and 3 ps steps; twice the amplitude
  doubles the height and keeps the width; inverted polarity gives -2a(1 + b) and width 0; bits
  shifted by one decision close the eye; unequal one and zero levels in both orders (weakest one
  first or last), and the mirrored case; each error above.

## energy.py: energy per bit
- `energy_pj_per_bit(t_vcc, i_vcc, v_vcc, t_vddl, i_vddl, v_vddl, t_start, t_stop, bitrate)`:
  sum over both supplies of the time-average power on [t_start, t_stop] (trapezoid, ends
  interpolated), divided by the bit rate, in pJ. Each supply has its own time grid; v is a scalar
  or an array.
- Sign: ngspice's i(vsrc) is the current into the source's + terminal, so a supply that delivers
  power reads negative and P = -v i (`convention="ngspice"`, default). `convention="delivered"`
  takes current out of + (P = v i). A supply whose mean power is below -1 uW raises: that is a
  sign convention given wrongly.
- Raises also on empty data, unequal lengths, non-increasing time, an empty window or one outside
  the data, a bit rate <= 0.
- Tests: 10 mA at 2.5 V at 10 Gb/s is 2.5 pJ/bit in both conventions; two supplies on different
  grids add (2.5 + 0.6 pJ); each sign flip raises; a ramp's window mean with ends between points;
  a varying supply voltage; the bad windows and data. An ngspice deck (2.5 V into 250 ohm,
  1.2 V into 240 ohm) confirms i(vvcc) < 0 and gives 3.1 pJ/bit, and the wrong convention raises.

## Not covered here
The lane deck itself, the word clock sampling of q[31:0] and the choice of t_s for each summer
belong to the lane script; these functions take them as inputs.
