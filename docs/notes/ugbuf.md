# ugbuf: unity-gain fT-doubler buffer

Schematic, ngspice. The buffer between ctle2 and the two half-rate DFE summers; the os_dac's
currents enter its loads, so offset is cancelled without touching the CTLE's response.

## Circuit
- Differential fT doubler: pair A (in_p against the input midpoint vmid) and pair B (vmid against
  in_n), each with its own npn13G2 tail (base on vb, RE = 120 ohm) and Rd = 85 ohm in each
  emitter; the collectors of the in_p device and of pair B's vmid device add at out_n, the other
  two at out_p. Each pair sees half the input, so each input drives one base at half the signal.
  vmid is the midpoint of two 5 kohm rppd resistors across the input.
- The Darlington form was not used: two stacked Vbe under a level-A input leave the tail with
  less than 0.1 V of Vce at ss_cold.
- Loads RL = 180 ohm to vcc. Gain RL / (Rd + re) with the summers' load, about 0 dB.
- os_dac figure: +-200 uA differential gives +-35 mV differential at the output at tt
  (+-32 mV at ff_cold with the -10 % resistor corner, +-38 mV at ss_cold/ss_hot).
- Output common mode: vcc - (1.25 mA + 0.15 mA of os_dac) * 180 ohm = vcc - 0.25 V at tt.
- Non-inverting; the delay is a few ps (one pole near 17 GHz).

## Bench (benches/blocks/ugbuf.sp)
Source: ctle2's output as 125 ohm per leg with 10 fF, common mode vcc - 0.25 V. Load: the os_dac
as 150 uA sinks with 10 fF per output (moved by +-100 uA for its range), two dfe_sum main-pair
inputs (npn13G2 bases, 1 mA split tails, 200 ohm degeneration) with 10 fF of wire each. Bias
block from its 100 uA reference.

Command: `taskset -c 5 signoff sim <dev configuration> ugbuf --corner C`
(schematic, ngspice), C = tt, ss_cold, ss_hot, ff_cold.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ugbuf_ivcc_ma | 2.534 | 2.65 | 2.361 | 2.699 |
| ugbuf_out_cm_below_vcc_mv | 254.7 | 288.3 | 263.5 | 244.8 |
| ugbuf_gain_1m_db | 0.3667 | 0.8377 | -0.2349 | 0.7595 |
| ugbuf_gain_5g_db | 0.216 | 0.5792 | -0.5961 | 0.7845 |
| ugbuf_flat_dev_to_5g_db | 0.6331 | 1.083 | 0.5837 | 1.101 |
| ugbuf_bw_ghz | 16.7 | 15.06 | 14.14 | 19.59 |
| ugbuf_os_range_mv | 35.31 | 38.34 | 38.59 | 32.12 |
| ugbuf_linear_1db_vppd_mv | 820.6 | 886.4 | 899 | 752.2 |
| vce_min_v | 0.3747 | 0.3792 | 0.3069 | 0.4263 |
| vce_max_v | 1.381 | 1.308 | 1.321 | 1.469 |

Current from vcc: 2.53 mA at tt (2.36 to 2.70 mA over the corners), plus the os_dac's 0.3 mA
through the loads. Vce is swept over +-0.3 V differential at the input, more than the buffer
sees in the chain (at most about 0.55 Vppd at the code of least boost); in the chain bench at
0.8 Vppd at the pads the buffer's devices stay within the chain's figures (ctle bench).

## Design failures
- First sizing, RL = 160 ohm: +-31 mV at tt, only +-28 mV at the -10 % resistor corner. Fix:
  RL = 180 ohm with the tail current lowered to 1.25 mA to keep the common mode at vcc - 0.25 V.
- Gain -2.6 dB at first: the tails ran low (the 1 kohm bias source dropped 27 mV of base
  current) and Rd was sized without the load. Fix: the real bias block, Rd re-sized by simulation.
- Rd = 85 ohm is the shortest rppd of w = 2 um allowed here (l = 0.4 um, about 87 ohm).

Not run: mismatch, transient eye, the real os_dac (not yet in the project), extracted layout.
