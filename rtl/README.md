# The slice's logic (SystemVerilog, vddl domain)

One clock, the word clock ckw (312.5 MHz from cmos_div4); reset `rst_n` asserts asynchronously and is
released through two flops. Every output of `rx_digital` is a register.

| module | file | what it does |
|---|---|---|
| rx_digital | rx_digital.sv | the top: registers q[31:0], e[3:0] and idle; drives every code bus (c1rs c1cs c2rs c2cs os tap trime trimo trimx lvl), data[63:0] with data_vld and data_ck (156.25 MHz), done, fail, phase, quiet_req, aligned, prbs_lock and the register port |
| rx_train_seq | rx_train_seq.sv | the sequencer: OFFSET, EPOS, CTLE, LMS, DONE (or FAIL), a time-out a phase, the offset rerun in idle, the CTLE search |
| rx_offset_loop | rx_offset_loop.sv | up/down counters of os (7 bits) and the three trims (6 bits each), run with the transmitter idle |
| rx_updn | rx_updn.sv | one gear-shifting up/down counter of the offset loop |
| rx_sslms | rx_sslms.sv | sign-sign LMS of the tap and the level from the error slicer; the level's quantile mode for the CTLE score |
| rx_gearbox | rx_gearbox.sv | the final 1:2, q[31:0] to data[63:0], with word alignment on the PRBS7 |
| rx_prbs_check | rx_prbs_check.sv | self-synchronising PRBS7 checker (x^7 + x^6 + 1), lock, error and bit counters |
| rx_regs | rx_regs.sv | the register block (map in its header): overrides, codes, status, counters |

## Training (from reset release or idle exit)
1. OFFSET (time-out 1536 word clocks, 4.9 us). `quiet_req` is high: the far transmitter stays idle
   (the bench makes the model idle while it is high). The tap is held at 0 and the level at its zero
   code. os is found first: the code that balances the even slicer's decisions, then the one that
   balances the odd slicer's, and os settles at their midpoint; then the three trims together (even
   bits, odd bits, e[3:0]). Each counter shifts gear (steps of 8 or 4 halving at each change of
   direction) and settles after four changes of direction at step 1. A counter pushed past its end
   for four windows is railed and never settles, so the phase runs into its time-out and FAIL. If os
   rails on its first run, its direction is taken as reversed once (a second rail stands).
2. EPOS: which even bit of each 8-bit group e[3:0] belongs to: with the level at zero the error and
   even slicers decide on the same summer output, so the right position agrees nearly always.
3. CTLE (time-out 2048): each candidate pair of stage codes is scored by the eye the error slicer
   sees: 4 words for the codes to take effect, 24 words of sign-sign LMS of tap and level, 24 words of
   the level tracking the 1/16 quantile of the summer's output over the samples decided 1 (the inner
   edge of the upper eye, with noise and residual ISI); the score is the mean level over the last 12
   words. Candidates: a 4 x 4 grid of both stages alike (rs and cs each 7, 5, 2, 0), then coordinate
   steps of 2 and then 1 on c1rs, c1cs, c2rs, c2cs from the best, taken when they beat it by more than
   half a level step; at most 36 candidates (about 6 us). The register's CTLE code overrides the search.
4. LMS (time-out 1024): 192 words of sign-sign LMS of the tap (vote s(e_k) s(d_k-1) over the samples
   decided 1) and of the level (vote s(e_k)), coarse thresholds for the first 32. It ends there unless
   the tap is railed at 63 or the level at 0 (then the time-out and FAIL). The tap at 0 asked lower
   stays at 0 (a magnitude DAC has no negative h1); the level at 63 asked higher stays (the eye is
   wider than the level's range).
5. DONE: the gearbox aligns. On idle the offset loop reruns (tap at 0); at the next idle exit the
   tap and level adapt again (LMS) with the CTLE code kept.

The os loop's limit: each data slicer's own total offset (buffer plus slicer) must lie within
os_dac's range; the trims then cover half the difference between the even and odd slicers.

## Benches
- `make -C tb`: `obj/rx_train PARAMS SEED [TRACE]` (training on the model from idle exit; prints
  train_us, status, code_<bus>; the trace, rx_train_trace.txt by default, has time_us, the phase and
  every code, one line a word); `make -C tb logic`: `obj/rx_logic CASE...` (the case runner).
- `bash benches/logic.sh`: builds the model's library and rx_logic from the sources in its own folder,
  runs tests/cases/logic/*.case, then the reset test in Icarus (tb/tb_reset.sv); prints checks,
  failures, cal_fail_caught and reset_unknown_outputs.
- The logic fault: tests/faults/logic_sslms_sign.patch (the tap vote's sign flipped).
