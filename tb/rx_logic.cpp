// rx_logic CASE...: the logic's self-checking bench. Each case file drives rx_digital around the model
// (tb_top, DPI) and checks what the logic did. It ends with train_us_<case> = X for each trained case
// and one line `summary: cases N checks N failures N cal_fail_caught N` (cal_fail_caught: cases where
// calibration can't succeed that ended in the offset phase's time-out with the fail status), which
// benches/logic.sh turns into its figures.
// Exit status 0 when every case ran (whatever its checks said), 1 when a case could not run (a missing
// or unreadable case or parameter file, an unknown line, a model that did not open).
//
// Case file: lines `key = value`, `#` comments. Keys, in any order except that `step` lines run in order:
//   name = WORD
//   params = FILE          parameter file, relative to the case file's folder
//   seed = N               the model's seed (bit offset of the word boundary, noise)
//   offset = WHICH X UNIT  an offset added when the model opens (rx_model_add_offset), WHICH = buf, even,
//                          odd, err; UNIT = V (volts at the summer input, added), or os / trim: an offset
//                          that makes the total one (the file's off_<which>_v, the offsets added before and
//                          this) what the DAC cancels at X of its half range from mid code (X = -1 .. 1),
//                          from the file's tables (os_v for buf; each slicer's own trim table, trim_v,
//                          trimo_v, trimx_v, and sum_k for even, odd and err); for |X| > 1, |X| times the
//                          offset of the DAC's end code (beyond its range)
//   cal_fail = 0|1         1: calibration can't succeed here; `train` must end in fail, in the offset
//                          phase, by its time-out
//   expect_fail = PHASE    `train` must end in fail, in PHASE (offset, epos, ctle, lms), by that phase's
//                          time-out (from the word the phase began)
//   step = reg ADDR VALUE  register write (before `train`: 4 word clocks after its reset release)
//   step = at WHEN ACTION  before `train`: ACTION during the training, at word WHEN from the reset release
//                          or when the phase named WHEN first begins (ACTION: reg ADDR VALUE, a fault, or drift WHICH X UNIT)
//   step = train           reset with the link out of idle, then run to done or fail; checks that
//                          quiet_req, from the reset release to the end of the offset phase, never falls
//                          and is high in every word of the offset phase
//   step = zero|slip       the bench's faults on the way to the logic (tb_top): `zero q 1|0` (q all
//                          zeros: a dead input), `zero e 1|0` (a stuck error slicer), `slip` (the stream
//                          one bit later from now on)
//   step = run N           N word clocks
//   step = link_err N K    as `link N`, with one bit inverted every K words from word 60 to N - 60: the
//                          checker must count three errors a bit (its self-synchronising prediction),
//                          the bench's comparison one, and stay locked
//   step = counters N      N word clocks reading PRBS_BITS_LO and _HI back to back (the second half one
//                          word later, so that one half straddles every step of the counter): every value
//                          read must follow the one before by 0 to 192 bits (no torn read)
//   step = expect_sig NAME V     an output now: done, fail, aligned, prbs_lock, quiet_req
//   step = expect_reg ADDR MASK V   a register's bits now
//   step = link N          N word clocks of data: the gearbox aligned, the PRBS checker locked with no
//                          error, and the bench's own comparison of data[63:0] with the PRBS7 sent
//   step = idle 0|1
//   step = drift WHICH X UNIT   an offset added now (as `offset`)
//   step = rerun [full]    after idle 1: the offset loop reruns and holds (idle hold), residuals checked;
//                          `full`: the run is a whole one (a restart came in idle), not in the fine gear
//   step = retrain         after idle 0: LMS again, to done
//   step = expect_code BUS N     a code bus's value now (BUS = c1rs ... lvl, or ctle1 / ctle2 = rs + 8 cs)
//   step = residual        each slicer's residual offset now, at the codes in use, checked as at the end of an
//                          offset run (below)
// In an offset rerun in idle (`rerun`) the counters run in the fine gear: os may move by more than one
// code once only (to the midpoint of its even and odd balance codes).
// At the end of every offset run that succeeds, the residual offset of each slicer is checked against
// two steps of its own trim plus 0.3 mV: r = sum_k (off_buf + os_v[os] + off_slicer) - threshold(trim, lvl),
// the offsets the file's (off_buf_v, off_even_v, off_odd_v, off_err_v) plus those the case added, the
// thresholds each slicer's own (trim_v[trime]; trimo_v[trimo]; trimx_v[trimx] + lvl_v[32]), as the model
// decides.
// After every link the tap is checked twice: by the error slicer's statistics (no residual h1 of the
// tap's sign: P(e = 1 | previous 1) - P(e = 1 | previous 0) within 0.3), and against the channel's h1 at the
// held CTLE codes from the file (Tables::channel_h1, the model's sampling instant): the residual
// h1 - tap_v[tap] within a quarter of that h1 plus two tap steps of tap_v (a tap at half the h1, or of the
// wrong sign, fails), h1 taken at the DAC's end when it lies beyond tap_v's range.
// Every link also checks data_ck against the data word: data[63:0] changes in a word with data_ck low and
// data_vld high, and data_ck is high in the next word (its rising edge a word clock after the change).
// After every train, rerun and retrain, the loops as seen at rx_digital's outputs:
//   the CTLE search (when it ran, no CTLE override): each candidate is a run of one pair of codes in the
//     CTLE phase, scored by the bench as the search scores it (the sum of the level code over the words
//     S_D0 .. S_D0 + 11 from the candidate's first word); the search's rule replayed over those scores (the
//     16 grid candidates taken when they beat the best, the coordinate steps when they beat it by more
//     than MARGIN) must give the codes chosen, and its score must be CTLE_SCORE (0x14): a search that keeps
//     a worse candidate chooses other codes;
//   the tap and the level move by at most one code a word inside the CTLE and LMS phases (from a phase's
//     third word on: its loads take two words to the outputs): a tap that wraps from 0 to 63 fails;
//   each step of os and of each trim in the offset phase goes the way the offset at the code before it
//     says (more ones, an offset above the slicer's threshold, steps the code up), judged where that
//     offset, as residuals() forms it, lies beyond three noise sigmas at the summer output (for os both
//     data slicers' offsets, of one sign); a jump of os from an end to mid code is its reversal after a
//     rail, from which its steps are judged the other way. Not judged for a code the register overrides.
// `rerun full` also checks that the run after the restart is in the coarse gear: at least two os moves of
// more than one code, the largest at least 4 (os's steps of 8, 4, 2 before 1).
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "bench.h"

namespace {

constexpr long T_OFF = 1536;        // rx_train_seq's time-outs (word clocks): offset, e_pos, CTLE, LMS
constexpr long T_EPOS = 128;
constexpr long T_CTLE = 3072;
constexpr long T_LMS = 1024;
constexpr long TRAIN_LIMIT = 12500; // 40 us: past every time-out of the sequencer
// rx_train_seq's CTLE search: SET_W + MED_W + QNT_W words a candidate, the score the sum of the level over
// the last SUM_W of them, 16 grid candidates (taken when they beat the best), then coordinate steps (taken
// when they beat it by more than MARGIN)
constexpr int S_SET_W = 4, S_MED_W = 24, S_QNT_W = 24, S_SUM_W = 12, S_MARGIN = 6, S_GRID = 16;
// the score's words counted from the first word a candidate's codes show at the outputs: the level output
// is the sslms's level a word later, the codes the sequencer's a word later
constexpr int S_D0 = S_SET_W + S_MED_W + S_QNT_W - S_SUM_W;
constexpr int OS_STEP0 = 8, TRIM_STEP0 = 8;   // rx_offset_loop's first steps (the largest a counter takes)

struct Result {
    int checks = 0;
    int failures = 0;
};

struct Case {
    std::string path, dir, name, params;
    long seed = 1;
    bool cal_fail = false;
    int expect_fail = -1;                             // the phase that training must fail in
    std::vector<std::vector<std::string>> offsets;   // WHICH X UNIT
    std::vector<std::vector<std::string>> steps;
};

std::vector<std::string> split(const std::string& s) {
    std::istringstream is(s);
    std::vector<std::string> v;
    std::string t;
    while (is >> t) v.push_back(t);
    return v;
}

bool parse_case(const std::string& path, Case& c, std::string& err) {
    std::ifstream f(path);
    if (!f) { err = "cannot open case file " + path; return false; }
    c.path = path;
    auto sl = path.find_last_of('/');
    c.dir = sl == std::string::npos ? "." : path.substr(0, sl);
    std::string line;
    int ln = 0;
    while (std::getline(f, line)) {
        ++ln;
        auto h = line.find('#');
        if (h != std::string::npos) line = line.substr(0, h);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        auto eq = line.find('=');
        if (eq == std::string::npos) { err = path + ":" + std::to_string(ln) + ": no '='"; return false; }
        std::string k = line.substr(0, eq);
        k.erase(0, k.find_first_not_of(" \t"));
        k.erase(k.find_last_not_of(" \t") + 1);
        auto v = split(line.substr(eq + 1));
        if (v.empty()) { err = path + ":" + std::to_string(ln) + ": empty value of " + k; return false; }
        if (k == "name") c.name = v[0];
        else if (k == "params") c.params = c.dir + "/" + v[0];
        else if (k == "seed") c.seed = std::strtol(v[0].c_str(), nullptr, 0);
        else if (k == "cal_fail") c.cal_fail = v[0] == "1";
        else if (k == "expect_fail") {
            for (int p = 0; p < 8; ++p)
                if (v[0] == tb::phase_name(p)) c.expect_fail = p;
            if (c.expect_fail != tb::P_OFFSET && c.expect_fail != tb::P_EPOS && c.expect_fail != tb::P_CTLE &&
                c.expect_fail != tb::P_LMS) {
                err = path + ":" + std::to_string(ln) + ": expect_fail needs offset, epos, ctle or lms";
                return false;
            }
        }
        else if (k == "offset") {
            if (v.size() != 3) { err = path + ":" + std::to_string(ln) + ": offset needs WHICH X UNIT"; return false; }
            c.offsets.push_back(v);
        } else if (k == "step") c.steps.push_back(v);
        else { err = path + ":" + std::to_string(ln) + ": unknown key '" + k + "'"; return false; }
    }
    if (c.name.empty() || c.params.empty()) { err = path + ": name and params are required"; return false; }
    return true;
}

class Runner {
public:
    Runner(const Case& c, const tb::Tables& t, Result& r) : c_(c), t_(t), r_(r) {
        b_.watch = [this] { watch(); };
    }

    bool run(std::string& err) {
        if (rx_model_open(c_.params.c_str(), static_cast<int>(c_.seed)) != 0) {
            err = "the model did not open " + c_.params;
            return false;
        }
        for (const auto& o : c_.offsets)
            if (!apply_offset(o, err)) return false;
        std::vector<std::vector<std::string>> pre_regs;
        for (const auto& s : c_.steps) {
            const std::string& op = s[0];
            if (op == "reg") {
                if (s.size() != 3) { err = "reg needs ADDR VALUE"; return false; }
                if (!trained_once_) pre_regs.push_back(s);
                else reg_write(std::strtol(s[1].c_str(), nullptr, 0), std::strtol(s[2].c_str(), nullptr, 0));
            } else if (op == "at" && s.size() >= 3 && !trained_once_) {
                std::vector<std::string> a(s.begin() + 2, s.end());
                if (!action_ok(a)) { err = "at: unknown action '" + a[0] + "' or wrong number of arguments"; return false; }
                At t;
                t.word = -1;
                t.phase = -1;
                for (int p = 0; p < 8; ++p)
                    if (s[1] == tb::phase_name(p)) t.phase = p;
                if (t.phase < 0) {
                    char* e = nullptr;
                    t.word = std::strtol(s[1].c_str(), &e, 0);
                    if (!e || *e || t.word < 0) { err = "at: WHEN must be a word or a phase, got '" + s[1] + "'"; return false; }
                }
                t.action = a;
                ats_.push_back(t);
            } else if (action_ok(s) && op != "reg") {
                act(s);
            } else if (op == "run" && s.size() == 2) {
                long n = std::strtol(s[1].c_str(), nullptr, 0);
                for (long i = 0; i < n; ++i) step();
            } else if (op == "link_err" && s.size() == 3) {
                link_err(std::strtol(s[1].c_str(), nullptr, 0), std::strtol(s[2].c_str(), nullptr, 0));
            } else if (op == "counters" && s.size() == 2) {
                counters(std::strtol(s[1].c_str(), nullptr, 0));
            } else if (op == "expect_sig" && s.size() == 3) {
                if (!expect_sig(s[1], std::strtol(s[2].c_str(), nullptr, 0))) { err = "expect_sig: unknown NAME '" + s[1] + "'"; return false; }
            } else if (op == "expect_reg" && s.size() == 4) {
                expect_reg(std::strtol(s[1].c_str(), nullptr, 0), std::strtol(s[2].c_str(), nullptr, 0),
                           std::strtol(s[3].c_str(), nullptr, 0));
            } else if (op == "train") {
                train(pre_regs);
                trained_once_ = true;
            } else if (op == "link" && s.size() == 2) {
                link(std::strtol(s[1].c_str(), nullptr, 0));
            } else if (op == "idle" && s.size() == 2) {
                b_.set_idle(s[1] == "1");
            } else if (op == "drift" && s.size() == 4) {
                std::vector<std::string> o(s.begin() + 1, s.end());
                if (!apply_offset(o, err)) return false;
            } else if (op == "rerun" && s.size() <= 2) {
                rerun(s.size() == 2 && s[1] == "full");
            } else if (op == "retrain") {
                retrain();
            } else if (op == "residual" && s.size() == 1) {
                residuals("now");
            } else if (op == "expect_code" && s.size() == 3) {
                expect_code(s[1], std::strtol(s[2].c_str(), nullptr, 0));
            } else {
                err = "unknown step '" + op + "' or wrong number of arguments";
                return false;
            }
        }
        rx_model_close();
        return true;
    }

    bool cal_fail_caught = false;
    double train_us = -1;

private:
    struct At {
        long word;
        int phase;
        std::vector<std::string> action;
        bool done = false;
    };
    std::vector<At> ats_;
    long phase_start_[8] = {-1, -1, -1, -1, -1, -1, -1, -1};   // the word each phase last began
    bool quiet_watch_ = false;     // from the reset release to the end of the offset phase
    long quiet_low_ = 0;           // falls of quiet_req, and offset words with it low, in that span
    bool quiet_prev_ = false;
    bool rerun_watch_ = false;     // an offset rerun in idle
    int os_prev_ = -1;
    long os_big_moves_ = 0;        // os moves of more than one code in it
    int os_max_move_ = 0;          // its largest os move
    const Case& c_;
    const tb::Tables& t_;
    Result& r_;
    tb::Bench b_;
    bool trained_once_ = false;
    double off_[4] = {0, 0, 0, 0};   // offsets the case added, V at the summer input (the file's apart)
    // the bench's own PRBS comparison of data[63:0]
    std::vector<int> prbs_ = tb::prbs7_period();
    bool was_aligned_ = false;
    long pidx_ = -1;
    long cmp_bits_ = 0, cmp_errs_ = 0;
    // error-slicer statistics while trained (done, loops held): d_k = 1 samples by d_(k-1), e_k = 1 counts
    int epos_ = 0;
    uint32_t q_prev_ = 0;
    long st_n[2] = {0, 0}, st_e[2] = {0, 0};
    int last_phase_ = -1;
    int ctrl_ = 0;                 // CTRL's override bits as the case wrote them
    // the CTLE search as seen at rx_digital's outputs: one entry a candidate (a run of one pair of codes in
    // the CTLE phase), its score the sum of the level code over the words the search sums (SCORE_D0 ..)
    struct Cand {
        int c1, c2;
        long w0;
        long score = 0;
        int n = 0;
    };
    std::vector<Cand> cands_;
    bool in_ctle_ = false;
    // the tap and the level inside the CTLE and LMS phases: moves of more than one code a word
    int ph_h_[2] = {-1, -1};
    int tap_prev_ = -1, lvl_prev_ = -1;
    long tap_jumps_ = 0, lvl_jumps_ = 0, tl_words_ = 0;
    // the offset loop's steps against the offset's sign (offset phase)
    tb::Codes off_prev_{};
    bool off_have_ = false;
    bool os_rev_ = false;          // os's direction taken as reversed (after a rail on its first run)
    long dir_checked_ = 0, dir_wrong_ = 0, dir_steps_ = 0;
    // data_ck against the data word's changes (while a link runs)
    bool ck_watch_ = false, ck_pending_ = false;
    uint64_t data_prev_ = 0;
    long ck_changes_ = 0, ck_bad_ = 0;

    void check(bool ok, const std::string& what) {
        ++r_.checks;
        if (!ok) ++r_.failures;
        std::printf("  %s: %s\n", ok ? "pass" : "FAIL", what.c_str());
    }

    bool apply_offset(const std::vector<std::string>& o, std::string& err) {
        static const char* names[] = {"buf", "even", "odd", "err"};
        int which = -1;
        for (int i = 0; i < 4; ++i)
            if (o[0] == names[i]) which = i;
        if (which < 0) { err = "offset: unknown WHICH '" + o[0] + "'"; return false; }
        double x = std::strtod(o[1].c_str(), nullptr);
        double v;
        if (o[2] == "V") {
            v = x;
        } else if (o[2] == "os" && which == 0) {
            // balanced when off_buf + os_v[code] = 0 (off_buf: the file's, those added and this); past an
            // end (|X| > 1) the end's value times |X|
            const std::vector<double>& os = t_.p.os_v;
            double total;
            if (std::fabs(x) <= 1) {
                int code = x >= 0 ? 64 + static_cast<int>(std::lround(x * 63)) : 64 + static_cast<int>(std::lround(x * 64));
                total = -os[code];
            } else {
                total = -std::fabs(x) * (x > 0 ? os[127] : os[0]);
            }
            v = total - t_.off_of(0) - off_[0];
        } else if (o[2] == "trim" && which > 0) {
            // balanced when sum_k off = the slicer's own trim table at the code (off: the file's, those
            // added and this)
            const std::vector<double>& tr = t_.trim_of(which);
            double total;
            if (std::fabs(x) <= 1) {
                int code = x >= 0 ? 64 + static_cast<int>(std::lround(x * 63)) : 64 + static_cast<int>(std::lround(x * 64));
                total = tr[code] / t_.p.sum_k;
            } else {
                total = std::fabs(x) * (x > 0 ? tr[127] : tr[0]) / t_.p.sum_k;
            }
            v = total - t_.off_of(which) - off_[which];
        } else {
            err = "offset: unit '" + o[2] + "' does not fit '" + o[0] + "'";
            return false;
        }
        rx_model_add_offset(which, v);
        off_[which] += v;
        std::printf("  offset %s %+.2f mV (summer input)\n", names[which], v * 1e3);
        return true;
    }

    void step() { b_.step(); }

    // The actions that `at` and a step share: reg ADDR VALUE, zero q|e 0|1, slip.
    static bool action_ok(const std::vector<std::string>& a) {
        if (a.empty()) return false;
        if (a[0] == "reg") return a.size() == 3;
        if (a[0] == "zero") return a.size() == 3 && (a[1] == "q" || a[1] == "e");
        if (a[0] == "slip") return a.size() == 1;
        if (a[0] == "drift") return a.size() == 4;
        return false;
    }
    void act(const std::vector<std::string>& a) {
        if (a[0] == "reg") {
            reg_write(std::strtol(a[1].c_str(), nullptr, 0), std::strtol(a[2].c_str(), nullptr, 0));
        } else if (a[0] == "zero") {
            bool v = a[2] == "1";
            if (a[1] == "q") b_.top->q_zero = v;
            else b_.top->e_zero = v;
            std::printf("  at word %ld: %s all zeros %s\n", b_.word, a[1].c_str(), v ? "from here" : "no more");
        } else if (a[0] == "slip") {
            b_.top->slip = 1;
            std::printf("  at word %ld: the stream slips by one bit\n", b_.word);
        } else if (a[0] == "drift") {
            std::string err;
            std::vector<std::string> o(a.begin() + 1, a.end());
            bool ok = apply_offset(o, err);
            std::printf("  at word %ld: drift %s %s %s%s%s\n", b_.word, a[1].c_str(), a[2].c_str(), a[3].c_str(),
                        ok ? "" : ": ", ok ? "" : err.c_str());
            check(ok, "drift " + a[1] + " " + a[2] + " " + a[3] + " applied");
        }
    }

    // After every word clock: the PRBS comparison and the residual check at the end of each offset run.
    void watch() {
        bool al = b_.top->aligned;
        if (al && !was_aligned_) pidx_ = 0;
        if (!al) pidx_ = -1;
        was_aligned_ = al;
        if (al && b_.top->data_vld && pidx_ >= 0) {
            uint64_t d = b_.top->data;
            for (int i = 0; i < 64; ++i) {
                int bit = (d >> i) & 1;
                cmp_errs_ += bit != prbs_[pidx_];
                pidx_ = (pidx_ + 1) % 127;
            }
            cmp_bits_ += 64;
        }
        uint32_t qw = b_.top->q_word;
        if (b_.top->done) {
            for (int k = 0; k < 4; ++k) {
                int bi = 8 * k + epos_;
                int dk = (qw >> bi) & 1;
                int dm = bi == 0 ? (q_prev_ >> 31) & 1 : (qw >> (bi - 1)) & 1;
                if (dk) {
                    ++st_n[dm];
                    st_e[dm] += (b_.top->e_word >> k) & 1;
                }
            }
        }
        q_prev_ = qw;
        int ph = b_.top->phase;
        if (ph != last_phase_) phase_start_[ph] = b_.word;
        if (quiet_watch_) {
            // from the reset release to the end of the offset phase: quiet_req never falls, and is high
            // in every word of the offset phase
            bool qr = b_.top->quiet_req;
            if (ph != tb::P_WAIT && ph != tb::P_OFFSET) quiet_watch_ = false;
            else if ((quiet_prev_ && !qr) || (ph == tb::P_OFFSET && !qr)) ++quiet_low_;
            quiet_prev_ = qr;
        }
        if (rerun_watch_ && ph == tb::P_OFFSET) {
            int os = b_.top->os;
            if (os_prev_ >= 0 && std::abs(os - os_prev_) > 1) ++os_big_moves_;
            if (os_prev_ >= 0) os_max_move_ = std::max(os_max_move_, std::abs(os - os_prev_));
            os_prev_ = os;
        }
        tb::Codes k = b_.codes();
        // the CTLE search's candidates and the level summed as the search sums it
        if (ph == tb::P_CTLE && !(ctrl_ & 0x01)) {   // the search runs (no CTLE override)
            int c1 = k.c1rs + 8 * k.c1cs, c2 = k.c2rs + 8 * k.c2cs;
            if (!in_ctle_ || cands_.empty() || c1 != cands_.back().c1 || c2 != cands_.back().c2) {
                Cand c;
                c.c1 = c1;
                c.c2 = c2;
                c.w0 = b_.word;
                cands_.push_back(c);
            }
            in_ctle_ = true;
            Cand& c = cands_.back();
            long d = b_.word - c.w0;
            if (d >= S_D0 && d < S_D0 + S_SUM_W) {
                c.score += k.lvl;
                ++c.n;
            }
        } else {
            in_ctle_ = false;
        }
        // the tap and the level step by one code at most a word inside the CTLE and LMS phases (from the
        // third word of a phase: the loads at a phase's start take two words to the outputs)
        if ((ph == tb::P_CTLE || ph == tb::P_LMS) && ph_h_[0] == ph && ph_h_[1] == ph) {
            ++tl_words_;
            if (std::abs(k.tap - tap_prev_) > 1) {
                if (tap_jumps_ < 4) std::printf("  tap %d -> %d at word %ld (phase %s)\n", tap_prev_, k.tap, b_.word, tb::phase_name(ph));
                ++tap_jumps_;
            }
            if (std::abs(k.lvl - lvl_prev_) > 1) {
                if (lvl_jumps_ < 4) std::printf("  lvl %d -> %d at word %ld (phase %s)\n", lvl_prev_, k.lvl, b_.word, tb::phase_name(ph));
                ++lvl_jumps_;
            }
        }
        ph_h_[1] = ph_h_[0];
        ph_h_[0] = ph;
        tap_prev_ = k.tap;
        lvl_prev_ = k.lvl;
        // the offset loop's steps in the offset phase against the sign of the offset each slicer saw
        if (ph == tb::P_OFFSET) {
            if (off_have_) offset_steps(off_prev_, k);
            off_prev_ = k;
            off_have_ = true;
        } else {
            off_have_ = false;
        }
        // data_ck: low in the word the data word changes, high in the next (its rising edge a word
        // clock after the change, in the middle of the word)
        if (ck_watch_) {
            uint64_t dw = b_.top->data;
            if (ck_pending_) {
                if (!b_.top->data_ck) {
                    if (ck_bad_ < 4) std::printf("  data_ck low a word after the data changed (word %ld)\n", b_.word);
                    ++ck_bad_;
                }
                ck_pending_ = false;
            }
            if (dw != data_prev_) {
                ++ck_changes_;
                if (b_.top->data_ck || !b_.top->data_vld) {
                    if (ck_bad_ < 4) std::printf("  data changed at word %ld with data_ck %d data_vld %d\n", b_.word,
                                                 b_.top->data_ck, b_.top->data_vld);
                    ++ck_bad_;
                }
                ck_pending_ = true;
            }
            data_prev_ = dw;
        }
        if (last_phase_ == tb::P_OFFSET && ph != tb::P_OFFSET && ph != tb::P_FAIL) residuals();
        last_phase_ = ph;
    }

    // The offset each slicer sees at the codes c (V at the summer output, as residuals() forms it): > 0 when
    // it decides more ones than zeros there. which: 1 even, 2 odd, 3 error slicer.
    double slicer_offset(const tb::Codes& c, int which) const {
        const rx::Params& p = t_.p;
        double u = t_.off_of(0) + off_[0] + p.os_v[c.os];
        double thr = which == 1 ? p.trim_v[c.trime] : (which == 2 ? p.trimo_v[c.trimo] : p.trimx_v[c.trimx] + p.lvl_v[32]);
        return p.sum_k * (u + t_.off_of(which) + off_[which]) - thr;
    }

    // One word of the offset phase, codes a before and b after: each step of os or a trim must go the way
    // that the offset at the code before it says (a higher code moves every slicer towards 0: more ones
    // step up), where that offset lies beyond three noise sigmas at the summer output (for os: both data
    // slicers' offsets, of one sign, since os follows the even and then the odd slicer). A jump of os from
    // an end to mid code is its reversal after a rail on its first run: the direction is reversed from there.
    void offset_steps(const tb::Codes& a, const tb::Codes& b) {
        const double m = 3 * t_.p.sum_k * t_.p.noise_in_v_rms;
        auto judge = [&](int d, int lim, double r, bool rev, const char* what) {
            if (d == 0 || std::abs(d) > lim) return;
            ++dir_steps_;
            if (std::fabs(r) <= m) return;
            ++dir_checked_;
            bool up_ok = (r > 0) != rev;
            if ((d > 0) != up_ok) {
                if (dir_wrong_ < 4)
                    std::printf("  %s stepped %+d at word %ld against the offset %+.2f mV%s\n", what, d, b_.word, r * 1e3,
                                rev ? " (direction reversed)" : "");
                ++dir_wrong_;
            }
        };
        if (!(ctrl_ & 0x08)) {
            int d = b.os - a.os;
            if (std::abs(d) > OS_STEP0 && b.os == 64 && (a.os == 0 || a.os == 127)) {
                os_rev_ = !os_rev_;
            } else {
                double re = slicer_offset(a, 1), ro = slicer_offset(a, 2);
                if ((re > 0) == (ro > 0)) judge(d, OS_STEP0, std::fabs(re) < std::fabs(ro) ? re : ro, os_rev_, "os");
                else if (d != 0 && std::abs(d) <= OS_STEP0) ++dir_steps_;
            }
        }
        if (!(ctrl_ & 0x10)) {
            judge(b.trime - a.trime, TRIM_STEP0, slicer_offset(a, 1), false, "trime");
            judge(b.trimo - a.trimo, TRIM_STEP0, slicer_offset(a, 2), false, "trimo");
            judge(b.trimx - a.trimx, TRIM_STEP0, slicer_offset(a, 3), false, "trimx");
        }
    }

    void reg_write(int addr, int v) {
        if (addr == 0x00) {
            ctrl_ = v & 0x7f;
            if (v & 0x100) os_rev_ = false;   // a restart: a new run, os's direction the circuit's
        }
        b_.reg_write(addr, v);
    }

    // The checks of the loops since the last call (after train, rerun and retrain): the CTLE search's pick
    // (when it ran), the tap and the level's moves (lms: a training that ran the LMS to done, else when any
    // word was seen), the offset loop's steps (offset: the loop was free to step, else when any step was seen).
    void loop_checks(bool lms, bool offset) {
        char buf[320];
        if (!cands_.empty()) {
            // the search's rule over the scores the bench summed: the grid's candidates taken when they beat
            // the best, the coordinate steps when they beat it by more than MARGIN
            int best = -1, bad_n = 0;
            long smax = -1, smin = -1;
            for (size_t i = 0; i < cands_.size(); ++i) {
                const Cand& c = cands_[i];
                if (c.n != S_SUM_W) { ++bad_n; continue; }
                smax = std::max(smax, c.score);
                smin = smin < 0 ? c.score : std::min(smin, c.score);
                if (best < 0 || c.score > cands_[best].score + (i < S_GRID ? 0 : S_MARGIN)) best = static_cast<int>(i);
            }
            tb::Codes k = b_.codes();
            int c1 = k.c1rs + 8 * k.c1cs, c2 = k.c2rs + 8 * k.c2cs;
            int reg = b_.reg_read(0x14) & 0x3ff;
            bool ok = best >= 0 && bad_n == 0 && cands_.size() >= static_cast<size_t>(S_GRID) &&
                      cands_[best].c1 == c1 && cands_[best].c2 == c2 && cands_[best].score == reg;
            std::snprintf(buf, sizeof buf, "CTLE search: %zu candidates (%d not scored over %d words), scores %ld to %ld; "
                          "the best by the search's rule %d/%d score %ld; chosen %d/%d, CTLE_SCORE %d", cands_.size(), bad_n,
                          S_SUM_W, smin, smax, best >= 0 ? cands_[best].c1 : -1,
                          best >= 0 ? cands_[best].c2 : -1, best >= 0 ? cands_[best].score : -1, c1, c2, reg);
            check(ok, buf);
            cands_.clear();
        }
        if (lms || tl_words_ > 0) {
            std::snprintf(buf, sizeof buf, "tap and level inside the CTLE and LMS phases: %ld tap and %ld level moves of "
                          "more than one code a word in %ld words (none)", tap_jumps_, lvl_jumps_, tl_words_);
            check(tap_jumps_ == 0 && lvl_jumps_ == 0 && tl_words_ > 0, buf);
        }
        tap_jumps_ = lvl_jumps_ = tl_words_ = 0;
        if (offset || dir_steps_ > 0) {
            std::snprintf(buf, sizeof buf, "offset loop's steps against the offset's sign: %ld of %ld steps beyond 3 noise "
                          "sigmas (%.2f mV) went the wrong way (%ld steps in all)", dir_wrong_, dir_checked_,
                          3e3 * t_.p.sum_k * t_.p.noise_in_v_rms, dir_steps_);
            check(dir_wrong_ == 0, buf);
        }
        dir_wrong_ = dir_checked_ = dir_steps_ = 0;
    }

    void residuals(const char* when = "offset run") {
        tb::Codes k = b_.codes();
        const rx::Params& p = t_.p;
        double sk = p.sum_k;
        double u = t_.off_of(0) + off_[0] + p.os_v[k.os];
        double re = sk * (u + t_.off_of(1) + off_[1]) - p.trim_v[k.trime];
        double ro = sk * (u + t_.off_of(2) + off_[2]) - p.trimo_v[k.trimo];
        double rx = sk * (u + t_.off_of(3) + off_[3]) - (p.trimx_v[k.trimx] + p.lvl_v[32]);
        double te = 2 * tb::Tables::lsb(p.trim_v) + 0.3e-3;
        double to = 2 * tb::Tables::lsb(p.trimo_v) + 0.3e-3;
        double tx = 2 * tb::Tables::lsb(p.trimx_v) + 0.3e-3;
        char buf[320];
        std::snprintf(buf, sizeof buf,
                      "%s at %.2f us: residual even %+.2f odd %+.2f error %+.2f mV (limits %.2f %.2f %.2f; os %d "
                      "trime %d trimo %d trimx %d)", when, b_.word * tb::WORD_S * 1e6, re * 1e3, ro * 1e3, rx * 1e3, te * 1e3,
                      to * 1e3, tx * 1e3, k.os, k.trime, k.trimo, k.trimx);
        check(std::fabs(re) <= te && std::fabs(ro) <= to && std::fabs(rx) <= tx, buf);
    }

    void train(const std::vector<std::vector<std::string>>& pre_regs) {
        b_.reset(false);
        last_phase_ = -1;
        cands_.clear();
        in_ctle_ = false;
        ph_h_[0] = ph_h_[1] = -1;
        tap_jumps_ = lvl_jumps_ = tl_words_ = 0;
        off_have_ = false;
        os_rev_ = false;
        dir_wrong_ = dir_checked_ = dir_steps_ = 0;
        for (auto& p : phase_start_) p = -1;
        quiet_watch_ = true;
        quiet_low_ = 0;
        quiet_prev_ = b_.top->quiet_req;
        for (int i = 0; i < 4; ++i) step();   // the reset's release through its two flops
        for (const auto& s : pre_regs)
            reg_write(std::strtol(s[1].c_str(), nullptr, 0), std::strtol(s[2].c_str(), nullptr, 0));
        while (b_.word < TRAIN_LIMIT && !b_.top->done && !b_.top->fail) {
            for (auto& a : ats_) {
                if (a.done) continue;
                if ((a.word >= 0 && b_.word >= a.word) || (a.phase >= 0 && b_.top->phase == a.phase)) {
                    a.done = true;
                    std::printf("  at word %ld (phase %s): %s\n", b_.word, tb::phase_name(b_.top->phase),
                                a.action[0].c_str());
                    act(a.action);
                }
            }
            step();
        }
        long w = b_.word;
        {
            char qb[160];
            std::snprintf(qb, sizeof qb, "quiet_req from the reset release to the end of the offset phase: %ld "
                          "falls or offset words low (none: high from reset to the offset run's end)", quiet_low_);
            check(quiet_low_ == 0, qb);
            quiet_watch_ = false;
        }
        int st = b_.reg_read(0x08);
        int fph = (st >> 5) & 7;
        int rails = (st >> 8) & 0x3f;
        char buf[256];
        if (c_.cal_fail) {
            bool ok = b_.top->fail && !b_.top->done && fph == tb::P_OFFSET && w >= T_OFF && w < T_OFF + 16;
            tb::Codes k = b_.codes();
            std::snprintf(buf, sizeof buf, "calibration can't succeed: %s at word %ld (%.2f us), fail phase %s, "
                          "rails 0x%02x (time-out at word %ld; os %d trime %d trimo %d trimx %d)",
                          b_.top->fail ? "fail" : (b_.top->done ? "done" : "neither"), w, w * tb::WORD_S * 1e6,
                          tb::phase_name(fph), rails, T_OFF, k.os, k.trime, k.trimo, k.trimx);
            check(ok, buf);
            cal_fail_caught = ok;
        } else if (c_.expect_fail >= 0) {
            const long tmo[8] = {0, T_OFF, T_EPOS, T_CTLE, T_LMS, 0, 0, 0};
            int p = c_.expect_fail;
            long t0 = phase_start_[p];
            bool ok = b_.top->fail && !b_.top->done && fph == p && t0 >= 0 && w - t0 >= tmo[p] && w - t0 < tmo[p] + 16;
            std::snprintf(buf, sizeof buf, "training must fail in %s by its time-out: %s at word %ld, fail phase %s, "
                          "%ld words after the phase began (time-out %ld), status 0x%04x", tb::phase_name(p),
                          b_.top->fail ? "fail" : (b_.top->done ? "done" : "neither"), w, tb::phase_name(fph),
                          t0 >= 0 ? w - t0 : -1, tmo[p], st);
            check(ok, buf);
        } else {
            bool ok = b_.top->done && !b_.top->fail;
            train_us = w * tb::WORD_S * 1e6;
            tb::Codes k = b_.codes();
            std::snprintf(buf, sizeof buf, "trained: %s at %.3f us (ctle1 %d ctle2 %d tap %d lvl %d, e_pos %d)",
                          ok ? "done" : (b_.top->fail ? "fail" : "neither"), train_us, k.c1rs + 8 * k.c1cs,
                          k.c2rs + 8 * k.c2cs, k.tap, k.lvl, 2 * ((b_.reg_read(0x09) >> 2) & 3));
            check(ok, buf);
            if (!ok) std::printf("  fail phase %s, status 0x%04x\n", tb::phase_name(fph), st);
        }
        // with (ctrl_ & 0x18) == 0x18 the offset loop has nothing to step: no offset check then
        loop_checks(!c_.cal_fail && c_.expect_fail < 0, (ctrl_ & 0x18) != 0x18);
    }

    void link(long n) {
        long b0 = cmp_bits_, e0 = cmp_errs_;
        epos_ = 2 * ((b_.reg_read(0x09) >> 2) & 3);
        st_n[0] = st_n[1] = st_e[0] = st_e[1] = 0;
        b_.reg_write(0x00, b_.reg_read(0x00) | 0x400);   // clear the checker's counters
        ck_start();
        for (long i = 0; i < n; ++i) step();
        ck_check(n);
        int el = b_.reg_read(0x10), eh = b_.reg_read(0x11), bl = b_.reg_read(0x12), bh = b_.reg_read(0x13);
        long derr = (static_cast<long>(eh) << 16) | el, dbits = (static_cast<long>(bh) << 16) | bl;
        long bits = cmp_bits_ - b0, errs = cmp_errs_ - e0;
        long need = (n - 200) * 32;
        char buf[256];
        std::snprintf(buf, sizeof buf, "link %ld words: aligned %d, checker lock %d errors %ld of %ld bits; bench "
                      "comparison %ld errors of %ld bits", n, b_.top->aligned, b_.top->prbs_lock, derr, dbits, errs, bits);
        check(b_.top->aligned && b_.top->prbs_lock && derr == 0 && dbits >= need && errs == 0 && bits >= need, buf);
        // The loops' end points, from the error slicer's decisions at the held codes (samples decided 1):
        // the level at the data level, P(e = 1) near 1/2; no residual h1 of the tap's sign, the difference
        // P(e = 1 | previous 1) - P(e = 1 | previous 0) near 0 (below 0 allowed at tap 0: a negative h1
        // is beyond a magnitude DAC).
        tb::Codes k = b_.codes();
        if (st_n[0] < 100 || st_n[1] < 100) {
            check(false, "error-slicer statistics: too few samples");
            return;
        }
        double p1 = double(st_e[1]) / st_n[1], p0 = double(st_e[0]) / st_n[0];
        double pe = double(st_e[0] + st_e[1]) / (st_n[0] + st_n[1]);
        double c = p1 - p0;
        std::snprintf(buf, sizeof buf, "level at the data level: P(e=1 | d=1) = %.3f (0.2 to 0.8; lvl %d)", pe, k.lvl);
        check(pe >= 0.2 && pe <= 0.8, buf);
        std::snprintf(buf, sizeof buf, "tap: P(e=1 | previous 1) - P(e=1 | previous 0) = %+.3f (within 0.3%s; tap %d)", c,
                      k.tap == 0 ? ", or below at tap 0" : "", k.tap);
        check(k.tap == 0 ? c <= 0.3 : std::fabs(c) <= 0.3, buf);
        // The tap against the channel's h1 at the held codes (the file's pulse through the file's chain).
        const std::vector<double>& tv = t_.p.tap_v;
        int c1 = k.c1rs + 8 * k.c1cs, c2 = k.c2rs + 8 * k.c2cs;
        double h1 = t_.channel_h1(c1, c2);
        double lo = std::min(tv.front(), tv.back()), hi = std::max(tv.front(), tv.back());
        double h1r = std::min(std::max(h1, lo), hi);   // beyond the DAC's range: its end is the best it can do
        double r = h1r - tv[k.tap];
        double lsb = tb::Tables::lsb(tv);
        double tol = 0.25 * std::fabs(h1r) + 2 * lsb;
        std::snprintf(buf, sizeof buf, "tap against the channel's h1: h1 %.2f mV at ctle %d/%d%s, tap_v[%d] %.2f mV, "
                      "residual %+.2f mV = %+.1f steps (within %.2f mV: h1/4 + 2 steps of %.3f mV)", h1 * 1e3, c1, c2,
                      h1r != h1 ? " (beyond the DAC's range)" : "", k.tap, tv[k.tap] * 1e3, r * 1e3, r / lsb, tol * 1e3,
                      lsb * 1e3);
        check(std::fabs(r) <= tol, buf);
    }

    void rerun(bool full) {
        long w0 = b_.word;
        rerun_watch_ = true;
        os_prev_ = -1;
        os_big_moves_ = 0;
        os_max_move_ = 0;
        while (b_.word - w0 < T_OFF + 64 && b_.top->phase != tb::P_IHOLD && !b_.top->fail) step();
        rerun_watch_ = false;
        char buf[160];
        std::snprintf(buf, sizeof buf, "offset rerun in idle: phase %s after %.2f us", tb::phase_name(b_.top->phase),
                      (b_.word - w0) * tb::WORD_S * 1e6);
        check(b_.top->phase == tb::P_IHOLD && !b_.top->fail, buf);
        loop_checks(false, false);
        if (full) {
            // a restart made it a whole run: the gear back to coarse (os's steps of 8, 4, 2 before 1, in the
            // even and again in the odd run), not the fine gear of the rerun it interrupted
            std::snprintf(buf, sizeof buf, "offset run after a restart in idle in the coarse gear: %ld os moves of more "
                          "than one code, the largest %d codes (at least 2 moves, the largest at least %d)", os_big_moves_,
                          os_max_move_, OS_STEP0 / 2);
            check(os_big_moves_ >= 2 && os_max_move_ >= OS_STEP0 / 2, buf);
            return;
        }
        std::snprintf(buf, sizeof buf, "offset rerun in the fine gear: %ld os moves of more than one code (at most 1, "
                      "the move to the midpoint)", os_big_moves_);
        check(os_big_moves_ <= 1, buf);
    }

    // data_ck's edges against the data word's changes over a link: from ck_start() on, every word in which
    // data[63:0] changes has data_ck low and data_vld high, and the next word data_ck high (its rising edge one
    // word clock after the change, in the middle of the word); a new word every second word clock.
    void ck_start() {
        ck_watch_ = true;
        ck_pending_ = false;
        data_prev_ = b_.top->data;
        ck_changes_ = ck_bad_ = 0;
    }
    void ck_check(long n) {
        ck_watch_ = false;
        char buf[200];
        std::snprintf(buf, sizeof buf, "data_ck against the data: %ld changes of data in %ld words, %ld without data_ck low "
                      "then (with data_vld) and high a word later", ck_changes_, n, ck_bad_);
        check(ck_bad_ == 0 && ck_changes_ >= n / 2 - 2, buf);
    }

    // A link with bit errors: one bit inverted every k words (a different bit each time).
    void link_err(long n, long k) {
        long b0 = cmp_bits_, e0 = cmp_errs_;
        b_.reg_write(0x00, b_.reg_read(0x00) | 0x400);   // clear the checker's counters
        long inj = 0;
        for (long i = 0; i < n; ++i) {
            if (i >= 60 && i < n - 60 && (i - 60) % k == 0) {
                b_.top->q_flip = 1u << ((7 * inj + 3) % 32);
                ++inj;
            }
            if (i == 0) ck_start();
            step();
            b_.top->q_flip = 0;
        }
        ck_check(n);
        int el = b_.reg_read(0x10), eh = b_.reg_read(0x11), bl = b_.reg_read(0x12), bh = b_.reg_read(0x13);
        long derr = (static_cast<long>(eh) << 16) | el, dbits = (static_cast<long>(bh) << 16) | bl;
        long bits = cmp_bits_ - b0, errs = cmp_errs_ - e0;
        char buf[256];
        std::snprintf(buf, sizeof buf, "link %ld words with %ld bit errors: aligned %d, checker lock %d, errors %ld "
                      "(3 a bit: %ld) of %ld bits; bench comparison %ld errors of %ld bits", n, inj, b_.top->aligned,
                      b_.top->prbs_lock, derr, 3 * inj, dbits, errs, bits);
        check(inj > 0 && b_.top->aligned && b_.top->prbs_lock && derr == 3 * inj && errs == inj &&
              dbits >= (n - 200) * 32, buf);
    }

    // The 32-bit bit counter read back to back in halves: a torn read jumps by 65536.
    void counters(long n) {
        b_.reg_write(0x00, b_.reg_read(0x00) | 0x400);
        for (int i = 0; i < 4; ++i) step();   // the clear reaches the counter
        long prev = -1, bad = 0, reads = 0, first = -1;
        long w0 = b_.word;
        for (int half = 0; half < 2; ++half) {
            if (half == 1) step();   // the other parity of the counter's steps
            while (b_.word - w0 < (half + 1) * n / 2) {
                long lo = b_.reg_read(0x12);
                long hi = b_.reg_read(0x13);
                long v = (hi << 16) | lo;
                if (prev >= 0 && (v < prev || v - prev > 192)) {
                    if (bad < 4) std::printf("  counter read %ld after %ld\n", v, prev);
                    ++bad;
                }
                if (first < 0) first = v;
                prev = v;
                ++reads;
            }
        }
        char buf[200];
        std::snprintf(buf, sizeof buf, "PRBS_BITS read in halves %ld times over %ld words (%ld to %ld): %ld reads "
                      "out of step", reads, n, first, prev, bad);
        check(bad == 0 && reads > n / 3 && prev - first >= 64 * (n / 2 - 8), buf);
    }

    bool expect_sig(const std::string& name, long v) {
        long got;
        if (name == "done") got = b_.top->done;
        else if (name == "fail") got = b_.top->fail;
        else if (name == "aligned") got = b_.top->aligned;
        else if (name == "prbs_lock") got = b_.top->prbs_lock;
        else if (name == "quiet_req") got = b_.top->quiet_req;
        else return false;
        char buf[160];
        std::snprintf(buf, sizeof buf, "%s = %ld (expected %ld) at word %ld", name.c_str(), got, v, b_.word);
        check(got == v, buf);
        return true;
    }

    void expect_reg(int addr, int mask, int v) {
        int got = b_.reg_read(addr) & mask;
        char buf[160];
        std::snprintf(buf, sizeof buf, "register 0x%02x & 0x%04x = 0x%04x (expected 0x%04x)", addr, mask, got, v);
        check(got == v, buf);
    }

    void retrain() {
        long w0 = b_.word;
        while (b_.word - w0 < TRAIN_LIMIT && !b_.top->done && !b_.top->fail) step();
        char buf[160];
        tb::Codes k = b_.codes();
        std::snprintf(buf, sizeof buf, "retrained after idle exit: %s after %.2f us (tap %d lvl %d)",
                      b_.top->done ? "done" : "not done", (b_.word - w0) * tb::WORD_S * 1e6, k.tap, k.lvl);
        check(b_.top->done && !b_.top->fail, buf);
        loop_checks(true, false);
    }

    void expect_code(const std::string& bus, long v) {
        tb::Codes k = b_.codes();
        long got = -1;
        if (bus == "c1rs") got = k.c1rs;
        else if (bus == "c1cs") got = k.c1cs;
        else if (bus == "c2rs") got = k.c2rs;
        else if (bus == "c2cs") got = k.c2cs;
        else if (bus == "ctle1") got = k.c1rs + 8 * k.c1cs;
        else if (bus == "ctle2") got = k.c2rs + 8 * k.c2cs;
        else if (bus == "os") got = k.os;
        else if (bus == "tap") got = k.tap;
        else if (bus == "trime") got = k.trime;
        else if (bus == "trimo") got = k.trimo;
        else if (bus == "trimx") got = k.trimx;
        else if (bus == "lvl") got = k.lvl;
        char buf[160];
        std::snprintf(buf, sizeof buf, "code %s = %ld (expected %ld)", bus.c_str(), got, v);
        check(got == v, buf);
    }
};

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: rx_logic CASE...\n");
        return 1;
    }
    Result total;
    int caught = 0;
    int ran = 0;
    std::vector<std::pair<std::string, double>> times;
    for (int i = 1; i < argc; ++i) {
        Case c;
        std::string err;
        if (!parse_case(argv[i], c, err)) {
            std::fprintf(stderr, "rx_logic: %s\n", err.c_str());
            return 1;
        }
        tb::Tables t;
        if (!t.read(c.params, err)) {
            std::fprintf(stderr, "rx_logic: case %s: %s\n", c.name.c_str(), err.c_str());
            return 1;
        }
        std::printf("case %s (%s, seed %ld)\n", c.name.c_str(), c.params.c_str(), c.seed);
        Result r;
        Runner run(c, t, r);
        if (!run.run(err)) {
            std::fprintf(stderr, "rx_logic: case %s: %s\n", c.name.c_str(), err.c_str());
            return 1;
        }
        std::printf("case %s: %d checks, %d failed\n", c.name.c_str(), r.checks, r.failures);
        total.checks += r.checks;
        total.failures += r.failures;
        if (c.cal_fail && run.cal_fail_caught) ++caught;
        if (run.train_us >= 0) times.push_back({c.name, run.train_us});
        ++ran;
    }
    for (const auto& t : times) std::printf("train_us_%s = %.3f\n", t.first.c_str(), t.second);
    std::printf("summary: cases %d checks %d failures %d cal_fail_caught %d\n", ran, total.checks, total.failures, caught);
    return 0;
}
