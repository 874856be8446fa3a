// ilinkctlerx model: a small self-test of the model's parts (make -C model selftest).
// Its inputs are test values written here (an ideal channel, flat stages), not figures of a circuit.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "params.h"
#include "rx_model.h"
#include "stateye.h"

static int failures = 0;
#define CHECK(cond, what)                                                     \
    do {                                                                      \
        if (!(cond)) { std::printf("FAIL %s\n", what); ++failures; }          \
        else std::printf("ok   %s\n", what);                                  \
    } while (0)

static std::string list(int n, double v) {
    std::ostringstream s;
    for (int i = 0; i < n; ++i) s << (i ? " " : "") << v;
    return s.str();
}

// An ideal channel (a one-UI rectangle at the pads), flat stages, linear DACs.
static std::string flat_text() {
    std::ostringstream t;
    std::ostringstream pv, pf;
    for (int i = 0; i < 200; ++i) { pv << (i ? " " : "") << (i < 50 ? 1.0 : 0.0); pf << (i ? " " : "") << 0.0; }
    t << "corner = test\nui_s = 1e-10\ntx_amp_v = 0.1\npulse_dt_s = 2e-12\n";
    t << "pulse_victim_v = " << pv.str() << "\npulse_fext_v = " << pf.str() << "\n";
    for (const char* s : {"ctle1", "ctle2"}) {
        t << s << "_k = " << list(64, 1) << "\n" << s << "_z_hz = " << list(64, 1e15) << "\n";
        t << s << "_p1_hz = " << list(64, 1e15) << "\n" << s << "_p2_hz = " << list(64, 1e15) << "\n";
        t << s << "_fit_err_db = " << list(64, 0) << "\n";
    }
    t << "buf_k = 1\nbuf_p_hz = 1e15\nsum_k = 1\nsum_p_hz = 1e15\n";
    t << "os_v = " << list(128, 0) << "\ntap_v = " << list(64, 0) << "\ntrim_v = " << list(128, 0) << "\n";
    t << "trimo_v = " << list(128, 0) << "\ntrimx_v = " << list(128, 0) << "\nlvl_v = " << list(64, 0) << "\n";
    t << "slicer_sens_v = 1e-3\nslicer_ckq_s = 17e-12\nslicer_tau_s = 3e-12\ndfe_loop_s = 60e-12\n";
    t << "noise_in_v_rms = 0\nslicer_noise_v_rms = 0\njitter_rms_s = 0\noff_buf_v = 0\noff_even_v = 0\noff_odd_v = 0\noff_err_v = 0\n";
    t << "e_pos = 0\nagg_bit_phase = 0\nagg_edge_offset_s = 0\n";
    return t.str();
}

int main() {
    // Bilinear sections: DC gain exact, a zero on its pole is flat.
    {
        rx::Section s;
        rx::Params p;
        std::string err;
        bool ok = rx::parse_params(flat_text(), "flat", p, err);
        CHECK(ok, "the flat test file parses");
        rx::Codes c;
        rx::Chain ch;
        p.ctle1_k[c.ctle1()] = 2.0;
        p.ctle1_z_hz[c.ctle1()] = 1e9;
        p.ctle1_p1_hz[c.ctle1()] = 4e9;
        ch.set(p, c, 1e-10 / 32);
        ch.os_in = 0;
        double y = 0;
        for (int i = 0; i < 20000; ++i) y = ch.step(1.0);
        CHECK(std::fabs(y - 2.0) < 1e-9, "a stage's DC gain is its k");
    }
    // A stage's response against its H(s): a 5 GHz sine through ctle1 alone (zero 1 GHz, poles 4 and 20 GHz,
    // k = 0.5) settles to |H(j w)| = 0.5 |1 + j5| / (|1 + j1.25| |1 + j0.25|) = 1.545; swapping the zero and
    // the first pole would give 0.152. Code 43 = rs 3 + 8 cs 5 is the entry used.
    {
        rx::Params p;
        std::string err;
        rx::parse_params(flat_text(), "flat", p, err);
        rx::Codes c;
        c.c1rs = 3;
        c.c1cs = 5;
        p.ctle1_k[43] = 0.5;
        p.ctle1_z_hz[43] = 1e9;
        p.ctle1_p1_hz[43] = 4e9;
        p.ctle1_p2_hz[43] = 20e9;
        rx::Chain ch;
        const double dt = 1e-10 / 32, w = 2 * 3.14159265358979 * 5e9;
        ch.set(p, c, dt);
        ch.os_in = 0;
        double amp = 0;
        for (int i = 0; i < 64000; ++i) {
            double y = ch.step(std::sin(w * i * dt));
            if (i > 32000) amp = std::max(amp, std::fabs(y));
        }
        double h = 0.5 * std::hypot(1, 5) / (std::hypot(1, 1.25) * std::hypot(1, 0.25));
        std::printf("     5 GHz gain %.4f, H(s) %.4f\n", amp, h);
        CHECK(std::fabs(amp / h - 1) < 0.01, "ctle1 at code rs + 8 cs follows k (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) at 5 GHz");
        // A one-pole summer (5 GHz): the step response at 100 ps is 1 - exp(-2 pi 5e9 1e-10) = 0.9568.
        rx::Params q;
        rx::parse_params(flat_text(), "flat", q, err);
        q.sum_p_hz = 5e9;
        rx::Chain cs;
        cs.set(q, rx::Codes(), dt);
        cs.os_in = 0;
        double y = 0;
        for (int i = 0; i < 32; ++i) y = cs.step(1.0);
        // the bilinear map's step response at t = 32 dt, from a step at t = 0 (half a sample of delay)
        double ref = 1 - std::exp(-2 * 3.14159265358979 * 5e9 * (32 - 0.5) * dt);
        CHECK(std::fabs(y - ref) < 0.01, "the summer's pole: the step response at 1 UI is 1 - exp(-t wp)");
    }
    // PRBS7: period 127, 64 ones; PRBS9: 256 ones.
    {
        auto a = rx::prbs_period(7, 0x7f), b = rx::prbs_period(9, 0x1ff);
        int ones7 = 0, ones9 = 0;
        for (int x : a) ones7 += x;
        for (int x : b) ones9 += x;
        CHECK(a.size() == 127 && ones7 == 64, "PRBS7 has 64 ones in 127");
        CHECK(b.size() == 511 && ones9 == 256, "PRBS9 has 256 ones in 511");
        // b[n] = b[n-7] xor b[n-6] with the all-ones seed: the first zero is b[0] = 1 xor 1.
        CHECK(a[0] == 0 && a[5] == 0 && a[6] == 1, "PRBS7 starts 0000001 (all-ones seed)");
    }
    // The flat channel gives the PRBS back, q0 the earliest bit.
    {
        rx::Params p;
        std::string err;
        rx::parse_params(flat_text(), "flat", p, err);
        rx::Model m;
        m.open(p, 3, err);
        auto pr = rx::prbs_period(7, 0x7f);
        int errors = 0;
        for (int w = 0; w < 16; ++w) {
            uint32_t q, e;
            m.word(q, e);
            for (int i = 0; i < 32; ++i) {
                long slot = 32L * w + i;
                if (w > 0 && (int)((q >> i) & 1) != pr[(slot + m.bit_offset()) % 127]) ++errors;
                if (i % 8 == 0 && w > 0 && (int)((e >> (i / 8)) & 1) != ((q >> i) & 1)) ++errors;
            }
        }
        CHECK(errors == 0, "an ideal channel and flat stages give the PRBS7 back (q and e)");
    }
    // Garbled files fail with the key's name.
    {
        rx::Params p;
        std::string err, t = flat_text();
        std::string bad = t;
        bad.replace(bad.find("sum_k = 1"), 9, "sum_k = x");
        CHECK(!rx::parse_params(bad, "bad", p, err) && err.find("sum_k") != std::string::npos, "a non-number is refused");
        bad = t + "extra_key = 1\n";
        CHECK(!rx::parse_params(bad, "bad", p, err) && err.find("extra_key") != std::string::npos, "an unknown key is refused");
        bad = t;
        bad.replace(bad.find("e_pos = 0\n"), 10, "");
        CHECK(!rx::parse_params(bad, "bad", p, err) && err.find("e_pos") != std::string::npos, "a missing key is refused");
    }
    // The three slicer trims are 7-bit codes: 128-entry lists (a 64-entry list is refused, naming its key), codes
    // 0..127 taken and 128 refused, the mid code 64 the default (entry 64 of a list whose entry c is c - 64 mV).
    {
        rx::Params p;
        std::string err, t = flat_text();
        for (const char* key : {"trim_v", "trimo_v", "trimx_v"}) {
            std::string bad = t, head = std::string("\n") + key + " = ";
            size_t a = bad.find(head) + head.size(), b = bad.find('\n', a);
            bad.replace(a, b - a, list(64, 0));
            CHECK(!rx::parse_params(bad, "bad", p, err) && err.find(key) != std::string::npos &&
                      err.find("expected 128") != std::string::npos,
                  (std::string("a 64-entry ") + key + " is refused (the trims take 128 codes)").c_str());
        }
        std::ostringstream ramp;
        for (int c = 0; c < 128; ++c) ramp << (c ? " " : "") << (c - 64) * 1e-3;
        std::string r = t;
        size_t a = r.find("\ntrim_v = ") + 10, b = r.find('\n', a);
        r.replace(a, b - a, ramp.str());
        bool ok = rx::parse_params(r, "ramp", p, err);
        rx::Codes c;
        CHECK(ok && c.trime == 64 && c.trimo == 64 && c.trimx == 64 && p.trim_v[c.trime] == 0 &&
                  std::fabs(p.trim_v[127] - 0.063) < 1e-12 && std::fabs(p.trim_v[0] + 0.064) < 1e-12,
              "the trims' default is the mid code 64, entry 64 of the 128-entry list");
        rx::Codes hi = c, lo = c;
        hi.trime = hi.trimo = hi.trimx = 127;
        lo.trime = lo.trimo = lo.trimx = 0;
        bool refused = true;
        for (int which = 0; which < 3; ++which) {
            rx::Codes x = c;
            (which == 0 ? x.trime : which == 1 ? x.trimo : x.trimx) = 128;
            std::string m = rx::check_codes(x);
            refused = refused && m.find(which == 0 ? "trime = 128" : which == 1 ? "trimo = 128" : "trimx = 128") !=
                                     std::string::npos && m.find("0..127") != std::string::npos;
        }
        rx::Codes tap = c;
        tap.tap = 64;
        CHECK(rx::check_codes(hi).empty() && rx::check_codes(lo).empty() && refused &&
                  rx::check_codes(tap).find("0..63") != std::string::npos,
              "trim codes 0 and 127 are taken, 128 refused (tap stays 6 bits: 64 refused)");
    }
    // The chain's excess delay: a 7.3 ps delay (2.336 steps of UI/32) moves the chain's pulse by that much (its
    // 50 % crossing), the sampling phase with it; a negative sum counts as 0; given in part, the file is refused.
    {
        rx::Params p;
        std::string err, t = flat_text();
        // a smooth pulse (ugbuf's and the summer's poles at 8 GHz), so that the line's linear interpolation is close to exact
        t.replace(t.find("sum_p_hz = 1e15"), 15, "sum_p_hz = 8e9");
        t.replace(t.find("buf_p_hz = 1e15"), 15, "buf_p_hz = 8e9");
        rx::parse_params(t, "flat", p, err);
        CHECK(!p.have_chain_delay, "no chain delays in the file: none counted");
        std::string td = t + "ctle1_delay_s = " + list(64, 2e-12) + "\nctle2_delay_s = " + list(64, 3e-12) +
                         "\nbuf_delay_s = 1e-12\nsum_delay_s = 1.3e-12\n";
        rx::Params pd;
        bool ok = rx::parse_params(td, "delayed", pd, err);
        CHECK(ok && pd.have_chain_delay, "the four chain delays parse");
        rx::Codes c;
        double dt = 1e-10 / 32;
        size_t n = 200;
        auto y0 = rx::chain_pulse(p, c, dt, false, 0.0, n);
        auto y1 = rx::chain_pulse(pd, c, dt, false, 0.0, n);
        auto rise = [&](const std::vector<double>& y) {   // the first 50 % crossing of the rising edge
            double half = 0.5 * *std::max_element(y.begin(), y.end());
            for (size_t i = 1; i < y.size(); ++i)
                if (y[i - 1] < half && y[i] >= half) return (i - 1 + (half - y[i - 1]) / (y[i] - y[i - 1])) * dt;
            return -1.0;
        };
        double shift = rise(y1) - rise(y0);
        CHECK(std::fabs(shift - 7.3e-12) < 0.15e-12, "a 7.3 ps chain delay moves the pulse by 7.3 ps (not 0, not its sign)");
        double tc = rx::cursor_time(pd, c, dt / 4) - rx::cursor_time(p, c, dt / 4);   // at the statistical eye's step
        CHECK(std::fabs(tc - 7.3e-12) < 0.3e-12, "and the main cursor's instant with it");
        std::string tn = t + "ctle1_delay_s = " + list(64, -2e-12) + "\nctle2_delay_s = " + list(64, -3e-12) +
                         "\nbuf_delay_s = 1e-12\nsum_delay_s = 1.3e-12\n";
        rx::parse_params(tn, "advance", pd, err);
        rx::Chain ch;
        ch.set(pd, c, dt);
        CHECK(ch.delay_s == 0, "a negative sum (an advance) counts as 0");
        std::string part = t + "ctle1_delay_s = " + list(64, 2e-12) + "\nbuf_delay_s = 1e-12\nsum_delay_s = 1e-12\n";
        CHECK(!rx::parse_params(part, "part", pd, err) && err.find("ctle2_delay_s") != std::string::npos,
              "the chain delays given in part are refused");
        std::string big = t + "ctle1_delay_s = " + list(64, 30e-12) + "\nctle2_delay_s = " + list(64, 0) +
                          "\nbuf_delay_s = 0\nsum_delay_s = 0\n";
        CHECK(!rx::parse_params(big, "big", pd, err) && err.find("ctle1_delay_s") != std::string::npos,
              "a stage delay beyond a quarter UI is refused");
    }
    // The statistical eye's least height over the aggressor's alignments: stat_eye with 8 edge offsets against
    // stat_eye at each offset alone (the aggressor's response delayed by the offset's steps, one alignment).
    {
        rx::EyeInput in;
        in.ui = 1e-10;
        in.dt = in.ui / 64;
        const long S = 64, n = 30 * S;
        in.h_v.assign(n, 0.0);
        std::vector<double> agg(n, 0.0);
        for (long i = 0; i < n; ++i) {
            double t = (i - 4.0 * S) / S;                        // UI from the victim's main cursor
            in.h_v[i] = 0.10 * std::exp(-t * t / 0.18) + 0.02 * std::exp(-(t - 1) * (t - 1) / 0.3);
            double ta = (i - 4.3 * S) / S;                       // the aggressor: a bipolar crosstalk pulse
            agg[i] = -0.03 * ta * std::exp(-ta * ta / 0.08);
        }
        in.t_cursor = 4.0 * S * in.dt;
        in.h1 = 0.02;
        in.noise_rms = 1e-3;
        in.jitter_rms = 0.5e-12;
        in.sens = 1e-3;
        in.n_bitphase = 1;
        in.n_edge = 8;
        in.h_agg = {agg};
        rx::EyeResult all = rx::stat_eye(in);
        double least = 1e9, most = -1e9, at_margin = -1;
        int arg = -1;
        for (int ie = 0; ie < 8; ++ie) {
            rx::EyeInput one = in;
            one.n_edge = 1;
            long so = ie * S / 8;
            std::vector<double> d(n, 0.0);
            for (long i = so; i < n; ++i) d[i] = agg[i - so];
            one.h_agg = {d};
            rx::EyeResult r = rx::stat_eye(one);
            if (r.height_v < least) { least = r.height_v; arg = ie; }
            most = std::max(most, r.height_v);
            if (std::fabs(ie * in.ui / 8 - all.agg_edge_offset_s) < 1e-18) at_margin = r.height_v;
        }
        std::printf("     least %.4f mV (edge %d), most %.4f mV, all: least %.4f mV at %.2f ps, margin's %.4f mV at %.2f ps (alone %.4f)\n",
                    least * 1e3, arg, most * 1e3, all.height_least_v * 1e3, all.height_least_agg_edge_offset_s * 1e12,
                    all.height_v * 1e3, all.agg_edge_offset_s * 1e12, at_margin * 1e3);
        CHECK(most - least > 1e-3, "the test's alignments differ in height by more than 1 mV");
        // each call's voltage grid is set by its own cursors' span (2R/2048, about 0.2 mV here; the victim's and the
        // shifted aggressor's sums peak at other phases), so heights agree to about a grid step, not exactly; the
        // alignments themselves are compared exactly
        CHECK(std::fabs(all.height_least_v - least) < 0.5e-3, "the least height is the least of the alignments'");
        CHECK(std::fabs(all.height_least_agg_edge_offset_s - arg * in.ui / 8) < 1e-18,
              "the least height's alignment is the one that gives it");
        CHECK(std::fabs(all.height_v - at_margin) < 0.5e-3, "the height beside the margin is its own alignment's");
        CHECK(all.height_least_v <= all.height_v + 1e-12, "the least height is at most the margin alignment's");
    }
    std::printf("%s: %d failure(s)\n", failures ? "FAIL" : "PASS", failures);
    return failures ? 1 : 0;
}
