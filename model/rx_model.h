// ilinkctlerx model: the receiver slice from the pads to q[31:0] and e[3:0], every figure from the parameter
// file (params.h). The equations are in rx_model.cpp, one comment a stage.
#pragma once

#include <cstdint>
#include <deque>
#include <random>
#include <string>
#include <vector>

#include "params.h"

namespace rx {

struct Codes {
    int c1rs = 4, c1cs = 4, c2rs = 4, c2cs = 4;  // CTLE stage codes (3 bits each)
    int os = 64, tap = 32, trime = 64, trimo = 64, trimx = 64, lvl = 32;  // DACs at mid-scale (os and the trims 7 bits)
    int ctle1() const { return c1rs + 8 * c1cs; }
    int ctle2() const { return c2rs + 8 * c2cs; }
};

// Returns an empty string when every code is in range, else a message naming the first one that is not.
std::string check_codes(const Codes& c);

// A first-order section y/x = (b0 + b1 z^-1) / (1 + a1 z^-1), the bilinear map of one real pole-zero factor.
struct Section {
    double b0 = 1, b1 = 0, a1 = 0;
    double x1 = 0, y1 = 0;   // states: the previous input and output
    double step(double x) {
        double y = b0 * x + b1 * x1 - a1 * y1;
        x1 = x;
        y1 = y;
        return y;
    }
};

// The linear chain pads -> ctle1 -> ctle2 -> ugbuf (+ os_dac + buffer offset) -> summer's main path -> the
// chain's excess delay (a delay line of delay_s = ctle1_delay_s[c1] + ctle2_delay_s[c2] + buf_delay_s +
// sum_delay_s, 0 when that sum is negative, linear interpolation between steps). The delay is part of the chain,
// so every user of the chain (the DPI model, rx_stateye's pulses and sampling phase, the AMI library's Init and
// GetWave) takes the same delayed main path: one sampling phase, the transistors', for the model, the AMI and
// the lane's clocks (which take the model bench's sample_phase_ps).
struct Chain {
    Section s[6];
    double os_in = 0;   // os_v[os] + off_buf_v, added at the summer input (ugbuf output)
    double delay_s = 0; // the chain's excess delay at the codes set, s
    void set(const Params& p, const Codes& c, double dt);   // coefficients for these codes; states kept
    void reset();
    double step(double v_pad) {
        double x = s[0].step(v_pad);      // ctle1: k1 (1 + s/wz1) / (1 + s/wp11)
        x = s[1].step(x);                 //        1 / (1 + s/wp12)
        x = s[2].step(x);                 // ctle2: k2 (1 + s/wz2) / (1 + s/wp21)
        x = s[3].step(x);                 //        1 / (1 + s/wp22)
        x = s[4].step(x);                 // ugbuf: buf_k / (1 + s/wbuf)
        double y = s[5].step(x + os_in);  // summer main path: sum_k / (1 + s/wsum)
        if (line_.size() < 2) return y;   // no delay
        head_ = (head_ + 1) % line_.size();
        line_[head_] = y;                 // line_[head_ - i] is the output i steps ago
        size_t n = line_.size();
        return line_[(head_ + n - i0_) % n] * (1 - frac_) + line_[(head_ + n - i0_ - 1) % n] * frac_;
    }
private:
    std::vector<double> line_;            // the last i0_ + 2 main-path outputs (empty: no delay)
    size_t head_ = 0, i0_ = 0;            // delay_s / dt = i0_ + frac_
    double frac_ = 0;
    friend void set_delay(Chain& ch, double delay_s, double dt);
};

// Sets the chain's delay line to delay_s (s, 0 when negative) at step dt (Chain::set calls it with the codes' sum).
void set_delay(Chain& ch, double delay_s, double dt);

// The pulse response of the chain (no offsets) at step dt for a one-UI pulse of amplitude tx_amp_v on the
// victim (fext = false) or the aggressor (fext = true) delayed by `delay_s`, n samples from the pulse's start.
std::vector<double> chain_pulse(const Params& p, const Codes& c, double dt, bool fext, double delay_s, size_t n);

// The pad pulse table at step dt: p(t) for t = m dt (linear interpolation of the file's list), delayed by delay_s.
std::vector<double> pad_pulse(const Params& p, double dt, bool fext, double delay_s);

// Sampling instant of the victim's main cursor for these codes: the peak of the chain's pulse response,
// s from the pulse's start (parabolic refinement between samples).
double cursor_time(const Params& p, const Codes& c, double dt);

// PRBS of the lane bench: b[n] = b[n-N] xor b[n-M], seed bit j = b[-1-j]; one full period.
std::vector<int> prbs_period(int order, unsigned seed);

// One decision of a slicer, for traces and tests.
struct Decision {
    long slot;        // bit slot (the transmitted bit it decides)
    int path;         // 0 even, 1 odd, 2 error
    double t;         // sampling instant (with jitter), s
    double y_main;    // summer main path output (before the DFE feedback), V
    double y_sum;     // summer output with the feedback, V
    double y_d;       // the slicer's input less its threshold, with its offset and noise, V
    int d;            // decision 0/1
};

class Model {
public:
    // dt_div: the simulation step is ui_s / dt_div.
    bool open(const Params& p, int seed, std::string& err, int dt_div = 32);
    void set_codes(const Codes& c);           // takes effect from the next word
    void set_idle(bool idle) { idle_ = idle; }
    void add_offset(int which, double volts);   // 0 buffer, 1 even, 2 odd, 3 error slicer (summer input referred)
    void word(uint32_t& q, uint32_t& e);      // one word clock: 32 UI
    const Codes& codes() const { return codes_; }
    const Params& params() const { return p_; }
    double sample_time() const { return t_cursor_; }
    long bit_offset() const { return boff_; }
    std::vector<Decision>* trace = nullptr;    // when set, every decision is appended

private:
    double summer_main_at(double t);          // interpolated main-path output
    void advance_to(double t);                // simulate the chain up to time t
    int tx_bit(long k, bool aggressor);       // +1/-1/0 of slot k (generated on first use)
    double fb_value(int path, double t) const;// the other slicer's output as seen by this summer (-1..1)
    void fb_event(int path, double ts, double target);
    int slice(double v, double& ckq);         // decision of a slicer with input v (threshold removed)
    void decide_slot(long slot);              // the data (and error) decisions of one bit slot

    Params p_;
    Codes codes_, pending_;
    bool have_pending_ = false;
    bool idle_ = false;
    double ui_ = 0, dt_ = 0;
    int S_ = 32;                              // samples per UI
    Chain chain_;
    std::vector<double> pv_, pf_;             // pad pulse tables (victim, aggressor with its edge offset)
    long L_ = 1;                              // slots that one pulse spans
    std::vector<double> tv_, tf_;             // the same by phase: [m L + i] = p(m dt + i UI)
    int agg_phase_ = 0;
    std::vector<int> prbs7_, prbs9_;
    long boff_ = 0;
    std::deque<int> vic_bits_, agg_bits_;     // slots kbase_ .. (generated)
    long kbase_ = 0;
    long n_next_ = 0;                         // next simulation sample index
    long win_slot_ = -1;                      // the slot of the bit windows below
    std::vector<double> win_v_, win_f_;       // a_j, a_(j-1), ... and b_j, b_(j-1), ... for the current slot
    std::deque<double> y_;                    // main-path samples n_base_ ..
    long n_base_ = 0;
    double t_cursor_ = 0;
    long word_index_ = 0;
    long next_slot_ = 0;                      // next bit slot to decide
    struct Slot { int d, e; };
    std::deque<Slot> decided_;                // decisions of slots decided_base_ ..
    long decided_base_ = 0;
    double off_[4] = {0, 0, 0, 0};            // buffer, even, odd, error (summer input referred)
    struct Fb { double ts, target, g0; };
    std::deque<Fb> fb_[2];                    // fb_[0]: even slicer's output (drives the odd summer); fb_[1]: odd's
    double tau_fb_ = 0;
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};
};

}  // namespace rx
