// ilinkctlerx model: the receiver slice, pads to q[31:0] and e[3:0].
//
// Time: a fixed step dt = ui_s / S (S = 32 for the logic's bench: 3.125 ps at 10 GBd). Every linear stage is
// a cascade of first-order sections, each the bilinear map of one real pole-zero factor of the fitted H(s),
// its corner frequency prewarped so that the pole and the zero stay where the fit put them:
//     s -> (2/dt) (1 - z^-1) / (1 + z^-1),   1 + s/w -> ((1 + a) + (1 - a) z^-1) / (1 + z^-1),
//     a = 1 / tan(w dt / 2)   (a corner at or above the Nyquist frequency gives a = 0: a flat factor).
// The DC gain of every section is exact. The summer's waveform exists at every step; each slicer samples it
// at its own instant by linear interpolation between steps.
#include "rx_model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace rx {

namespace {

const double kPi = 3.14159265358979323846;

// a = cot(w dt / 2), limited to the Nyquist frequency (a >= 0).
double bilinear_a(double f_hz, double dt) {
    double x = 2.0 * kPi * f_hz * dt / 2.0;
    if (x >= kPi / 2) return 0.0;
    return std::cos(x) / std::sin(x);
}

// k (1 + s/wz) / (1 + s/wp)
void zero_pole(Section& s, double k, double fz, double fp, double dt) {
    double az = bilinear_a(fz, dt), ap = bilinear_a(fp, dt);
    s.b0 = k * (1 + az) / (1 + ap);
    s.b1 = k * (1 - az) / (1 + ap);
    s.a1 = (1 - ap) / (1 + ap);
}

// k / (1 + s/wp)
void pole(Section& s, double k, double fp, double dt) {
    double ap = bilinear_a(fp, dt);
    s.b0 = k / (1 + ap);
    s.b1 = k / (1 + ap);
    s.a1 = (1 - ap) / (1 + ap);
}

uint64_t splitmix64(uint64_t x) {
    x += 0x9e3779b97f4a7c15ULL;
    x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
    x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
    return x ^ (x >> 31);
}

}  // namespace

std::string check_codes(const Codes& c) {
    struct R { const char* n; int v, hi; } r[] = {
        {"c1rs", c.c1rs, 7}, {"c1cs", c.c1cs, 7}, {"c2rs", c.c2rs, 7}, {"c2cs", c.c2cs, 7}, {"os", c.os, 127},
        {"tap", c.tap, 63}, {"trime", c.trime, 127}, {"trimo", c.trimo, 127}, {"trimx", c.trimx, 127}, {"lvl", c.lvl, 63}};
    for (auto& x : r)
        if (x.v < 0 || x.v > x.hi) {
            std::ostringstream m;
            m << "code " << x.n << " = " << x.v << " is outside 0.." << x.hi;
            return m.str();
        }
    return "";
}

// ---- The linear chain ------------------------------------------------------------------------------------
// ctle1 (code c1 = c1rs + 8 c1cs): H1(s) = ctle1_k[c1] (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)),
//   wz = 2 pi ctle1_z_hz[c1], wp1 = 2 pi ctle1_p1_hz[c1], wp2 = 2 pi ctle1_p2_hz[c1]  (pads to ctle1 output).
// ctle2 (code c2): the same form from ctle2_k, ctle2_z_hz, ctle2_p1_hz, ctle2_p2_hz  (ctle1 output to ctle2 output).
// ugbuf: Hb(s) = buf_k / (1 + s / (2 pi buf_p_hz)).
// Summer input: u = ugbuf output + os_v[os] + off_buf_v (os_dac injects at ugbuf's output; drift added by
//   rx_model_add_offset(0, v)).
// Summer main path: y_main = Hs(s) u, Hs(s) = sum_k / (1 + s / (2 pi sum_p_hz)); both summers share it.
void Chain::set(const Params& p, const Codes& c, double dt) {
    int c1 = c.ctle1(), c2 = c.ctle2();
    zero_pole(s[0], p.ctle1_k[c1], p.ctle1_z_hz[c1], p.ctle1_p1_hz[c1], dt);
    pole(s[1], 1.0, p.ctle1_p2_hz[c1], dt);
    zero_pole(s[2], p.ctle2_k[c2], p.ctle2_z_hz[c2], p.ctle2_p1_hz[c2], dt);
    pole(s[3], 1.0, p.ctle2_p2_hz[c2], dt);
    pole(s[4], p.buf_k, p.buf_p_hz, dt);
    pole(s[5], p.sum_k, p.sum_p_hz, dt);
    os_in = p.os_v[c.os];
    // the excess delay of the transistors' stages against their fits (params.h), at these codes
    double d = p.ctle1_delay_s.size() == 64 && p.ctle2_delay_s.size() == 64
                   ? p.ctle1_delay_s[c1] + p.ctle2_delay_s[c2] + p.buf_delay_s + p.sum_delay_s : 0.0;
    set_delay(*this, d, dt);
}

// The delay line: a negative sum (an advance, which a causal line can't make) counts as 0. When the codes change
// the line keeps the outputs it holds (a longer line starts its new places at the latest output).
void set_delay(Chain& ch, double delay_s, double dt) {
    ch.delay_s = std::max(0.0, delay_s);
    double steps = ch.delay_s / dt;
    size_t i0 = static_cast<size_t>(std::floor(steps));
    double frac = steps - i0;
    if (ch.delay_s == 0) {
        ch.line_.clear();
        ch.head_ = ch.i0_ = 0;
        ch.frac_ = 0;
        return;
    }
    size_t n = i0 + 2;
    if (ch.line_.size() != n) {
        std::vector<double> old = ch.line_;
        size_t m = old.size();
        double last = m ? old[ch.head_] : 0.0;
        ch.line_.assign(n, last);
        // the newest outputs kept in order, newest at head 0
        for (size_t i = 0; i < std::min(m, n); ++i) ch.line_[(n - i) % n] = old[(ch.head_ + m - i) % m];
        ch.head_ = 0;
    }
    ch.i0_ = i0;
    ch.frac_ = frac;
}

void Chain::reset() {
    for (auto& x : s) x.x1 = x.y1 = 0;
    std::fill(line_.begin(), line_.end(), 0.0);
}

// ---- The channel -----------------------------------------------------------------------------------------
// v_pad(t) = tx_amp_v * ( sum_k a_k pulse_victim(t - k UI) + sum_k b_k pulse_fext(t - k UI - agg_edge_offset_s) ),
// a_k = +-1 the victim's PRBS7, b_k = +-1 the aggressor's PRBS9 shifted by agg_bit_phase bits, 0 in idle.
// The lists are sampled every pulse_dt_s from the pulse's start; between points they are interpolated linearly.
std::vector<double> pad_pulse(const Params& p, double dt, bool fext, double delay_s) {
    const std::vector<double>& v = fext ? p.pulse_fext_v : p.pulse_victim_v;
    double t_end = (v.size() - 1) * p.pulse_dt_s + delay_s;
    size_t m = static_cast<size_t>(std::ceil(t_end / dt)) + 1;
    std::vector<double> out(m, 0.0);
    for (size_t i = 0; i < m; ++i) {
        double x = (i * dt - delay_s) / p.pulse_dt_s;
        if (x < 0) continue;
        size_t j = static_cast<size_t>(std::floor(x));
        if (j + 1 >= v.size()) {
            if (j + 1 == v.size() && x == j) out[i] = v[j];
            continue;
        }
        double f = x - j;
        out[i] = v[j] * (1 - f) + v[j + 1] * f;
    }
    return out;
}

std::vector<double> chain_pulse(const Params& p, const Codes& c, double dt, bool fext, double delay_s, size_t n) {
    std::vector<double> pad = pad_pulse(p, dt, fext, delay_s);
    Chain ch;
    ch.set(p, c, dt);
    ch.os_in = 0;
    std::vector<double> y(n);
    for (size_t i = 0; i < n; ++i) y[i] = ch.step(i < pad.size() ? p.tx_amp_v * pad[i] : 0.0);
    return y;
}

double cursor_time(const Params& p, const Codes& c, double dt) {
    size_t n = static_cast<size_t>(((p.pulse_victim_v.size() - 1) * p.pulse_dt_s + 20 * p.ui_s) / dt);
    std::vector<double> y = chain_pulse(p, c, dt, false, 0.0, n);
    size_t k = std::max_element(y.begin(), y.end()) - y.begin();
    // A flat top (an ideal channel) is sampled at the middle of its plateau.
    size_t a = k, b = k;
    double tol = 1e-9 * std::fabs(y[k]);
    while (a > 0 && y[a - 1] >= y[k] - tol) --a;
    while (b + 1 < y.size() && y[b + 1] >= y[k] - tol) ++b;
    if (b > a) return 0.5 * (a + b) * dt;
    double t = k * dt;
    if (k > 0 && k + 1 < y.size()) {
        double den = y[k - 1] - 2 * y[k] + y[k + 1];
        if (den < 0) t += dt * 0.5 * (y[k - 1] - y[k + 1]) / den;
    }
    return t;
}

std::vector<int> prbs_period(int order, unsigned seed) {
    int n = order, m = order == 7 ? 6 : 5;
    int len = (1 << order) - 1;
    std::vector<int> b(n + len);
    for (int k = 0; k < n; ++k) b[k] = (seed >> (n - 1 - k)) & 1;   // b[-N] .. b[-1]
    for (int i = n; i < n + len; ++i) b[i] = b[i - n] ^ b[i - m];
    return std::vector<int>(b.begin() + n, b.end());
}

// ---- The model -------------------------------------------------------------------------------------------
bool Model::open(const Params& p, int seed, std::string& err, int dt_div) {
    if (dt_div < 4 || dt_div > 1024) {
        err = "steps per UI must be 4..1024";
        return false;
    }
    p_ = p;
    ui_ = p.ui_s;
    S_ = dt_div;
    dt_ = ui_ / S_;
    // The aggressor's edge offset is kept in [0, UI): a negative one becomes one bit of phase.
    double off = p.agg_edge_offset_s;
    agg_phase_ = p.agg_bit_phase;
    if (off < 0) {
        off += ui_;
        agg_phase_ += 1;
    }
    pv_ = pad_pulse(p, dt_, false, 0.0);
    pf_ = pad_pulse(p, dt_, true, off);
    // Pulse tables by phase: tv_[m L + i] = p_v(m dt + i UI), the same for the aggressor (0 past the list).
    L_ = static_cast<long>(std::max(pv_.size(), pf_.size())) / S_ + 1;
    tv_.assign(S_ * L_, 0.0);
    tf_.assign(S_ * L_, 0.0);
    for (long m = 0; m < S_; ++m)
        for (long i = 0; i < L_; ++i) {
            size_t idx = static_cast<size_t>(m + i * S_);
            if (idx < pv_.size()) tv_[m * L_ + i] = pv_[idx];
            if (idx < pf_.size()) tf_[m * L_ + i] = pf_[idx];
        }
    win_v_.assign(L_, 0.0);
    win_f_.assign(L_, 0.0);
    prbs7_ = prbs_period(7, 0x7f);
    prbs9_ = prbs_period(9, 0x1ff);
    // The dividers start in any phase: the word boundary falls at a bit offset of the PRBS7 set by the seed.
    boff_ = static_cast<long>(splitmix64(static_cast<uint64_t>(static_cast<int64_t>(seed))) % 127);
    rng_.seed(static_cast<uint64_t>(static_cast<int64_t>(seed)));
    codes_ = Codes();
    have_pending_ = false;
    idle_ = false;
    chain_.reset();
    off_[0] = p.off_buf_v;
    off_[1] = p.off_even_v;
    off_[2] = p.off_odd_v;
    off_[3] = p.off_err_v;
    chain_.set(p_, codes_, dt_);
    chain_.os_in += off_[0];
    t_cursor_ = cursor_time(p_, codes_, dt_);
    // DFE loop: a decision at clock edge t_c starts the other summer's feedback at t_c + clock-to-q; it then
    // settles exponentially, within 10 % at t_c + dfe_loop_s: tau_fb = (dfe_loop_s - slicer_ckq_s) / ln 10.
    tau_fb_ = (p.dfe_loop_s - p.slicer_ckq_s) / std::log(10.0);
    if (!(tau_fb_ > 1e-15)) tau_fb_ = 1e-15;
    vic_bits_.clear();
    agg_bits_.clear();
    kbase_ = 0;
    n_next_ = 0;
    win_slot_ = -1;
    y_.clear();
    n_base_ = 0;
    word_index_ = 0;
    next_slot_ = 0;
    decided_.clear();
    decided_base_ = 0;
    fb_[0].clear();
    fb_[1].clear();
    err.clear();
    return true;
}

void Model::set_codes(const Codes& c) {
    pending_ = c;
    have_pending_ = true;
}

void Model::add_offset(int which, double volts) {
    if (which < 0 || which > 3) {
        std::fprintf(stderr, "rx_model: add_offset: 'which' = %d is not 0 (buffer), 1 (even), 2 (odd) or 3 (error)\n", which);
        return;
    }
    off_[which] += volts;
    if (which == 0) chain_.os_in = p_.os_v[codes_.os] + off_[0];
}

int Model::tx_bit(long k, bool aggressor) {
    while (kbase_ + static_cast<long>(vic_bits_.size()) <= k) {
        long j = kbase_ + static_cast<long>(vic_bits_.size());
        if (idle_) {
            vic_bits_.push_back(0);
            agg_bits_.push_back(0);
        } else {
            vic_bits_.push_back(prbs7_[(j + boff_) % 127] ? 1 : -1);
            long ia = ((j + agg_phase_) % 511 + 511) % 511;
            agg_bits_.push_back(prbs9_[ia] ? 1 : -1);
        }
    }
    return aggressor ? agg_bits_[k - kbase_] : vic_bits_[k - kbase_];
}

void Model::advance_to(double t) {
    long n_end = static_cast<long>(std::floor(t / dt_)) + 1;
    const long L = L_;
    for (; n_next_ <= n_end; ++n_next_) {
        long n = n_next_;
        long j = n / S_;
        long m = n - j * S_;
        if (win_slot_ != j) {                    // a new slot: the window of bits a_j, a_(j-1), ...
            for (long i = 0; i < L; ++i) {
                win_v_[i] = j - i >= 0 ? tx_bit(j - i, false) : 0.0;
                win_f_[i] = j - i >= 0 ? tx_bit(j - i, true) : 0.0;
            }
            win_slot_ = j;
        }
        // v_pad(n dt) / tx_amp = sum_i a_(j-i) p_v(m dt + i UI) + b_(j-i) p_f(m dt + i UI)
        const double* tv = &tv_[m * L];
        const double* tf = &tf_[m * L];
        double v = 0;
        for (long i = 0; i < L; ++i) v += win_v_[i] * tv[i] + win_f_[i] * tf[i];
        y_.push_back(chain_.step(p_.tx_amp_v * v));
    }
    // Forget bits no pulse reaches any more.
    long keep = n_next_ / S_ - L - 2;
    while (kbase_ < keep && !vic_bits_.empty()) {
        vic_bits_.pop_front();
        agg_bits_.pop_front();
        ++kbase_;
    }
}

double Model::summer_main_at(double t) {
    advance_to(t + dt_);
    double x = t / dt_;
    long n = static_cast<long>(std::floor(x));
    double f = x - n;
    long i = n - n_base_;
    if (i < 0) i = 0, f = 0;   // never reached: the buffer keeps 8 UI
    double y0 = y_[i], y1 = y_[std::min<long>(i + 1, static_cast<long>(y_.size()) - 1)];
    return y0 * (1 - f) + y1 * f;
}

// The other path's slicer output g(t), -1..+1: each decision starts at ts an exponential towards its value.
//   g(t) = target + (g0 - target) exp(-(t - ts) / tau_fb)
double Model::fb_value(int path, double t) const {
    const auto& ev = fb_[path];
    for (auto it = ev.rbegin(); it != ev.rend(); ++it)
        if (it->ts <= t) return it->target + (it->g0 - it->target) * std::exp(-(t - it->ts) / tau_fb_);
    return ev.empty() ? 0.0 : ev.front().g0;
}

void Model::fb_event(int path, double ts, double target) {
    auto& ev = fb_[path];
    if (!ev.empty()) ts = std::max(ts, ev.back().ts);
    double g0 = fb_value(path, ts);
    ev.push_back({ts, target, g0});
    while (ev.size() > 8) ev.pop_front();
}

// A slicer with input v at d (its threshold and offset already applied): q = 1 when v > 0.
// |v| >= slicer_sens_v: resolved, clock-to-q = slicer_ckq_s.
// |v| <  slicer_sens_v: unresolved at 5 GHz: the decision is a seeded coin toss and clock-to-q grows by the
//   regeneration time, slicer_tau_s * ln(slicer_sens_v / |v|) (limited to 2 UI, the slicer's hold).
int Model::slice(double v, double& ckq) {
    double sens = p_.slicer_sens_v;
    ckq = p_.slicer_ckq_s;
    if (std::fabs(v) >= sens && v != 0) return v > 0 ? 1 : 0;
    double av = std::max(std::fabs(v), 1e-12);
    if (sens > 0) ckq += p_.slicer_tau_s * std::log(sens / av);
    ckq = std::min(ckq, 2 * ui_);
    return static_cast<int>(rng_() >> 63);
}

// Bit slot j is decided at t_j = j UI + t_cursor (+ jitter); slot i of word w is j = 32 w + i, q[i] its decision
// (q0 the earliest). Even slots by the even path, odd slots by the odd path:
//   even summer:  y_e(t) = y_main(t) - tap_v[tap] g_odd(t)     (the odd slicer's previous decision)
//   odd summer:   y_o(t) = y_main(t) - tap_v[tap] g_even(t)
//   noise:        n ~ N(0, (sum_k noise_in_v_rms)^2) at each sampling instant, shared by the slicers of a summer,
//                 and each slicer's own N(0, slicer_noise_v_rms^2) (drawn only when that is > 0)
//   jitter:       t_j += N(0, jitter_rms_s^2), shared by the even and the error slicer (one clock edge)
//   even slicer:  q = [ y_e + n + sum_k off_even - trim_v[trime] > 0 ]
//   odd slicer:   q = [ y_o + n + sum_k off_odd  - trimo_v[trimo] > 0 ]
//   error slicer: e = [ y_e + n + sum_k off_err  - (lvl_v[lvl] + trimx_v[trimx]) > 0 ] at the even slots
//                 j = e_pos (mod 8); e[k] of word w is its decision at slot 32 w + 8 k + e_pos (the 1.25 GHz
//                 latch keeps every fourth even decision; e_pos >= 8 reaches into the next word's first bits).
// (The slicers' offsets are referred to the summer input, hence the summer's DC gain sum_k.)
void Model::decide_slot(long slot) {
    const double sk = p_.sum_k;
    const double h1 = p_.tap_v[codes_.tap];
    int path = static_cast<int>(slot & 1);
    double t = slot * ui_ + t_cursor_ + p_.jitter_rms_s * gauss_(rng_);
    double ym = summer_main_at(t);
    double noise = sk * p_.noise_in_v_rms * gauss_(rng_);
    double ys = ym - h1 * fb_value(1 - path, t);
    double thr = path == 0 ? p_.trim_v[codes_.trime] : p_.trimo_v[codes_.trimo];
    double vd = ys + noise + sk * off_[1 + path] - thr;
    if (p_.slicer_noise_v_rms > 0) vd += p_.slicer_noise_v_rms * gauss_(rng_);   // the slicer's own, its own draw
    double ckq;
    int d = slice(vd, ckq);
    fb_event(path, t + ckq, d ? 1.0 : -1.0);
    if (trace) trace->push_back({slot, path, t, ym, ys, vd, d});
    int de = 0;
    if (path == 0 && ((slot - p_.e_pos) % 8 + 8) % 8 == 0) {
        double ve = ys + noise + sk * off_[3] - (p_.lvl_v[codes_.lvl] + p_.trimx_v[codes_.trimx]);
        if (p_.slicer_noise_v_rms > 0) ve += p_.slicer_noise_v_rms * gauss_(rng_);
        double ckq_e;
        de = slice(ve, ckq_e);
        if (trace) trace->push_back({slot, 2, t, ym, ys, ve, de});
    }
    decided_.push_back({d, de});
    ++next_slot_;
}

// One word clock, 32 UI. Codes set since the last word apply from here; when e_pos >= 8 the first e_pos - 6
// slots of a word were decided with the previous word (they carry its last error decision).
void Model::word(uint32_t& q, uint32_t& e) {
    if (have_pending_) {
        std::string bad = check_codes(pending_);
        if (!bad.empty()) {
            std::fprintf(stderr, "rx_model: set_codes ignored: %s\n", bad.c_str());
        } else {
            bool ctle_changed = pending_.ctle1() != codes_.ctle1() || pending_.ctle2() != codes_.ctle2();
            codes_ = pending_;
            chain_.set(p_, codes_, dt_);
            chain_.os_in += off_[0];
            if (ctle_changed) t_cursor_ = cursor_time(p_, codes_, dt_);
        }
        have_pending_ = false;
    }
    const long first = 32 * word_index_;
    const long last = first + std::max(31, 24 + p_.e_pos);
    while (next_slot_ <= last) decide_slot(next_slot_);
    q = 0;
    e = 0;
    for (int i = 0; i < 32; ++i) q |= static_cast<uint32_t>(decided_[first + i - decided_base_].d) << i;
    for (int k = 0; k < 4; ++k) e |= static_cast<uint32_t>(decided_[first + 8 * k + p_.e_pos - decided_base_].e) << k;
    ++word_index_;
    while (decided_base_ < 32 * word_index_) {
        decided_.pop_front();
        ++decided_base_;
    }
    // Keep 8 UI of the main path behind the next instant to decide.
    long n_keep = static_cast<long>(std::floor((next_slot_ * ui_ + t_cursor_ - 8 * ui_) / dt_));
    while (n_base_ < n_keep && y_.size() > 2) {
        y_.pop_front();
        ++n_base_;
    }
}

}  // namespace rx
