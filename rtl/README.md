# The slice's logic (SystemVerilog, vddl domain)

One clock, the word clock ckw (312.5 MHz from cmos_div4); reset `rst_n` asserts asynchronously and is
released through two flops. Every output of `rx_digital` is a register.

| module | file | what it does |
|---|---|---|
| rx_digital | rx_digital.sv | the top: registers q[31:0], e[3:0] and idle; drives every code bus (c1rs c1cs c2rs c2cs os tap trime trimo trimx lvl), data[63:0] with data_vld and data_ck (156.25 MHz), done, fail, phase, quiet_req, aligned, prbs_lock and the register port |
| rx_wordstat | rx_wordstat.sv | the per-word counts and votes of the loops (ones of the even and odd bits and of e, the e_pos agreements, the LMS votes), counted from the unregistered word and registered beside it |
| rx_train_seq | rx_train_seq.sv | the sequencer: OFFSET, EPOS, CTLE, OFFSET again at the chosen codes, LMS, DONE (or FAIL), a time-out a phase, the offset rerun in idle, the CTLE search |
| rx_offset_loop | rx_offset_loop.sv | up/down counters of os and the three trims (7 bits each), run with the transmitter idle |
| rx_updn | rx_updn.sv | one gear-shifting up/down counter of the offset loop |
| rx_sslms | rx_sslms.sv | sign-sign LMS of the tap and the level from the error slicer; the level's quantile mode for the CTLE score |
| rx_gearbox | rx_gearbox.sv | the final 1:2, q[31:0] to data[63:0], with word alignment on the PRBS7 and its re-check |
| rx_prbs_check | rx_prbs_check.sv | self-synchronising PRBS7 checker (x^7 + x^6 + 1), lock (never on all-zero words), error and bit counters |
| rx_regs | rx_regs.sv | the register block (map in its header): overrides, codes, status, counters |

## Training (from reset release or idle exit)
1. OFFSET (time-out 1536 word clocks, 4.9 us). `quiet_req` is high: the far transmitter stays idle
   (the bench makes the model idle while it is high). It is high from reset on (the sequencer and the
   output register both reset it high) until the first offset run ends, with no gap before it. The tap is held at 0 and the level at its zero
   code. os is found first: the code that balances the even slicer's decisions, then the one that
   balances the odd slicer's, and os settles at their midpoint; then the three trims together (even
   bits, odd bits, e[3:0]). Each counter shifts gear (a first step of 8 codes, halving at each
   change of direction) and settles after four changes of direction at step 1. A counter pushed past its end
   in four windows in a row is railed (flagged at the end of the fourth) and never settles, so the
   phase runs into its time-out and FAIL. If os rails on its first run, its direction is taken as
   reversed once (a second rail stands). A start in any phase of the loop (a register restart, the
   rerun in idle) begins a new run; an os or trim override set while the loop runs holds that code at
   once and the run goes on without it.
2. EPOS (time-out 128): which even bit of each 8-bit group e[3:0] belongs to: with the level at zero
   the error and even slicers decide on the same summer output, so the right position agrees nearly
   always. A window of 32 words (128 samples a position) is conclusive when the best position agrees
   in at least 80 samples (5/8) and in 16 (1/8) more than every other; otherwise it is measured again,
   and after three windows the time-out ends in FAIL (an error slicer stuck, or deciding elsewhere).
3. CTLE (time-out 3072, 9.8 us): each candidate pair of stage codes is scored by the eye the error slicer
   sees: 4 words for the codes to take effect, 24 words of sign-sign LMS of tap and level, 24 words of
   the level tracking the 1/16 quantile of the summer's output over the samples decided 1 (the inner
   edge of the upper eye, with noise and residual ISI); the score is the mean level over the last 12
   words. Candidates: a 4 x 4 grid of both stages alike (rs and cs each 7, 5, 2, 0), then coordinate
   steps of 2 and then 1 on c1rs, c1cs, c2rs, c2cs from the best, taken when they beat it by more than
   half a level step; at most 36 candidates, 53 words each: about 1,910 words (6.1 us), at most
   about 2,100 words with every one-word skip and pass of the coordinate steps; driven to its longest
   path (tb/tb_units.sv: every step pays) it took 1,920 words, 62.5 % of the time-out. The register's
   CTLE code overrides the search (and then goes straight to LMS).
3a. OFFSET again, at the codes the search chose: `quiet_req` rises, the tap and the level are forced to
   zero (the best candidate's tap and level loaded into rx_sslms and held), and after Q_WAIT = 16 words
   (51 ns, for the far transmitter to go idle and the channel to fall quiet) the offset loop reruns in the
   fine gear from the first run's codes (time-out 1536). The slicers' thresholds at the pads move with the
   CTLE code (the switched stages' own offsets, and their DC gain scaling what lies behind them), so trims
   found at the reset code 36/36 do not hold at the chosen code. It adds about 1 us to the training in the
   logic bench's cases.
4. LMS (time-out 1024): 384 words of sign-sign LMS of the tap (vote s(e_k) s(d_k-1) over the samples
   decided 1) and of the level (vote s(e_k)), coarse thresholds for the first 128. It ends there unless
   the tap is railed at 63 or the level at 0 (eight threshold crossings in a row past the end; then the
   time-out and FAIL). The tap at 0 asked lower
   stays at 0 (a magnitude DAC has no negative h1); the level at 63 asked higher stays (the eye is
   wider than the level's range).
5. DONE: the gearbox aligns. On idle the offset loop reruns (tap at 0), every counter (os too)
   starting in the fine gear, at step 1; at the next idle exit the tap and level adapt again (LMS)
   with the CTLE code kept.

Every time-out counts in one phase timer (ptime) whose width follows from the longest time-out
(13 bits for 3072) and which saturates above every time-out: no time-out is truncated or missed.

## Word alignment and its re-check (rx_gearbox)
Armed at DONE (and by CTRL realign): the first 1111111 0 of the PRBS7 frames the words so that the
next word starts at the period's first bit. While aligned, the gearbox keeps the period index of each
word's first bit (64 a word, modulo 127) and checks in each word that holds the period's first bit that
the marker sits where the framing puts it. Four such checks failed in a row (a slip of the framing: the
divider's phase changed, a bit lost or repeated; a dead input) re-arm the alignment: `aligned` falls,
and the next marker frames the words again. One bit error near the marker fails one check only.
CTRL align_hold (bit 6) keeps the framing as it is (no re-check), for a link that carries other data
than PRBS7.

## PRBS checker (rx_prbs_check)
Self-synchronising: each bit is predicted from the seven before it. Lock after 4 words without an
error, unlock after 4 words with more than 8 errors each; one channel error counts three errors. An
all-zero word (a dead input, stuck slicers) predicts itself without error but is never PRBS7: it never
counts towards lock, counts as a bad word towards unlock, and its bits are not counted.

## Register map (rx_regs.sv)
A synchronous port on ckw: reg_wr with reg_addr and reg_wdata writes; reg_rdata is the register at
reg_addr one cycle after the address. Its timing (flow/constraint.sdc), counted from the logic's
registers' mean clock arrival (the host's registers see ckw through the chip's tree): reg_addr, reg_wr and
reg_wdata change 0.1 to 1.0 ns after the edge; reg_rdata is stable from the edge (no hold beyond it) to
1.0 ns before the next one.

| addr | name | bits |
|---|---|---|
| 0x00 | CTRL | [0] ctle_ovr [1] tap_ovr [2] lvl_ovr [3] os_ovr [4] trim_ovr [5] epos_ovr [6] align_hold (rw, reset 0); [8] restart [9] realign [10] prbs_clr (write 1: a one-cycle pulse; read 0) |
| 0x01 | OVR_CTLE | [5:0] ctle1 code (rs + 8 cs), [13:8] ctle2 code (rw, reset 36/36) |
| 0x02 | OVR_TAPLVL | [5:0] tap, [13:8] lvl (rw, reset 0/32) |
| 0x03 | OVR_OS | [6:0] os, [9:8] e_pos / 2 (rw, reset 64/0) |
| 0x04 | OVR_TRIMEO | [6:0] trime, [14:8] trimo (rw, reset 64/64) |
| 0x05 | OVR_TRIMX | [6:0] trimx (rw, reset 64) |
| 0x08 | STATUS | [0] done [1] fail [4:2] phase [7:5] fail_phase [11:8] offset railed {trimx, trimo, trime, os} [12] tap railed [13] lvl railed |
| 0x09 | STATUS2 | [0] aligned [1] prbs_lock [3:2] e_pos / 2 [4] quiet_req |
| 0x0a | CODE_CTLE | [5:0] ctle1 [13:8] ctle2 (the codes driven) |
| 0x0b | CODE_TAPLVL | [5:0] tap [13:8] lvl |
| 0x0c | CODE_OS | [6:0] os |
| 0x0d | CODE_TRIMEO | [6:0] trime [14:8] trimo |
| 0x0e | CODE_TRIMX | [6:0] trimx |
| 0x0f | TRAIN_WORDS | word clocks from the start of training to done or fail (saturating) |
| 0x10, 0x11 | PRBS_ERR_LO, _HI | bit errors while locked (32 bits, saturating) |
| 0x12, 0x13 | PRBS_BITS_LO, _HI | bits checked while locked (32 bits, saturating) |
| 0x14 | CTLE_SCORE | [9:0] the CTLE search's best score |

A 32-bit counter is read low half first: the cycle that puts the low half on reg_rdata (address 0x10
or 0x12) takes a snapshot of the high half, which the next read of 0x11 (0x13) returns, so the two
halves are of one instant. A high half read without its low half first returns the last snapshot.
Phase codes: 0 wait, 1 offset, 2 e_pos, 3 ctle, 4 lms, 5 done, 6 fail, 7 idle hold.

The os loop's limit: each data slicer's own total offset (buffer plus slicer) must lie within
os_dac's range; the trims then cover half the difference between the even and odd slicers.

## Timing (312.5 MHz, every path one cycle)
The loops' per-word counts and votes are formed a cycle ahead, in rx_wordstat, from the word at
rx_digital's input, and registered beside q_r, so the accumulators see what they saw when they counted
q_r themselves: the training is the same word for word (rx_train's trace at tests/cases/logic/tt.params
and ami/'s four corner sets, before and after). What rx_wordstat takes from the loops' registers (the
LMS's e_pos and mode, os's phase; os's reversed direction is taken in its counter) changes only where the loop then uses no count (a clear
or a restart with its settling words). The PRBS checker is pipelined (its words come every second
cycle) and commits each counter whole, a carry into its upper part taken as flips from flags
registered with the low bits. The CTLE decision is the sign of a running score difference, formed by
carry select from the low six bits; the e_pos test compares pair differences counted beside the
agreements with constants; the offset loop's phase is decoded into registers of its own. The decisions
that remain one add in their cycle are shortened without moving a word: rx_sslms's accumulators held
inside their largest threshold (so narrow) and compared with each threshold constant, rx_updn's window
sum by carry select with its zero test free of carries, and in both every register's next value formed
for each outcome and taken by the decision last. rx_wordstat counts sixteen ones by a carry-save tree.
Estimate (yosys with read_slang, synth, dfflibmap, abc onto the kit's slow-corner Liberty, 1.08 V 125 C,
its liberty script and then buffer, upsize and dnsize, abc's stime; no wires): at abc's delay target of
3.2 ns the longest path is 2.46 ns (3.18 ns before), mapped for the least delay (no target) 2.27 ns
(2.99 before; 8.05 ns at 8beda61, whose placed flow had -4.16 ns of slack); abc's figures move by about
0.1 ns with the netlist's structure alone (2.59 and 2.39 ns for the same logic with wider vote ports). At
the 3.2 ns target abc trades delay for area up to the target, so that figure follows the target more
than the logic. The longest now: the LMS level's vote and accumulator through its add and compare into the level.
6,945 cells, 1,105 flops, 114,300 um2 (stock `synth`; 6,526, 1,031 and 107,900 before). The inputs q and e feed
rx_wordstat's counts (about 2.0 ns from the port, the block alone): the flow's input delay on them must leave that.

## Benches
- `make -C tb`: `obj/rx_train PARAMS SEED [TRACE]` (training on the model from idle exit; prints
  train_us, status, code_<bus>; the trace, rx_train_trace.txt by default, has time_us, the phase and
  every code, one line a word); `make -C tb logic`: `obj/rx_logic CASE...` (the case runner).
- `bash benches/logic.sh`: builds the model's library and rx_logic from the sources in its own folder,
  runs tests/cases/logic/*.case, then the reset test in Icarus (tb/tb_reset.sv), then the unit checks
  in Icarus (tb/tb_units.sv: the rail counts of rx_updn and rx_sslms, a time-out beyond 12 bits, the
  CTLE search on its longest path, restarts of the sequencer, the PRBS checker on a dead input, and
  rx_wordstat's counts against a reference of their definitions); prints checks, failures (the cases' and
  the unit checks'), cal_fail_caught and reset_unknown_outputs.
- The cases' faults on the way to the logic (tb/tb_top.sv): bit errors, q all zeros (a dead input),
  e all zeros (a stuck error slicer), a one-bit slip of the stream; timed actions (`at WORD|PHASE`:
  a register write or a fault during training). Directed cases: restart_offset and restart_rerun (a
  restart in the offset run and in its rerun in idle), bit_errors, dead_input, slip, counters (torn
  reads of the 32-bit counters), epos_stuck and lms_rail (each phase's time-out into FAIL),
  override_os, override_trim, override_taplvl, override_epos, tap_floor (the CTLE codes held at 63/63,
  where the channel's h1 is negative: the tap goes to 0 and stays), ctle_offset (offsets that appear when the
  search begins, as a CTLE code's own do; the residuals checked after training at the codes in use, which only
  the rerun at the chosen codes meets), and in every training the check that
  quiet_req does not fall before the offset run ends; in `rerun`, that os moves in the fine gear; in
  restart_rerun, that the run after the restart is in the coarse gear again. The cal_fail cases read the
  rail flags STATUS[11:8] (calfail_err: trimx railed at code 0; calfail_os: os railed at its top, reversed,
  then railed at code 0).
- Checks in every case, from rx_digital's outputs (tb/rx_logic.cpp's header): the CTLE search's pick
  against its candidates' scores summed by the bench (the search's rule replayed; CTLE_SCORE), the tap and
  the level moving by at most one code a word in the CTLE and LMS phases, each offset-loop step against the
  sign of the offset the bench computes at the code before it, and in every link data_ck's rising edge a
  word clock after each change of the data word.
- The logic fault: tests/faults/logic_sslms_sign.patch (the tap vote's sign flipped, in rx_wordstat).
