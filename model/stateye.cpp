// ilinkctlerx model: the statistical eye (the rx_stateye executable and AMI_Init share it).
//
// At a sampling phase tau (the victim's main cursor c0 = h_v(tau)), the summer's value for a data bit a0 is
//     y = a0 c0 + X,   X = sum_{k != 0} a_k c_k + sum_agg sum_k b_k c'_k + n,
//     c_k  = h_v(tau + k UI)                      (a_k: k = 1 the previous bit, k < 0 the later bits)
//     c_1 -= h1 (1 - r),  c_3 -= h1 r              (the other path's feedback, r its unsettled fraction)
//     c'_k = h_agg(tau + k UI - delta)            (the aggressor delayed by its edge offset delta)
// with a_k, b_k independent equiprobable +-1 (decisions assumed right, as at 1e-12) and n ~ N(0, noise_rms^2).
// X's distribution is built on a voltage grid by one two-point convolution per cursor (split linearly between
// the two nearest bins) and one Gaussian convolution; X is symmetric, so with F its CDF:
//     P(a 1 wrong) = F(thr + sens - c0),   P(a 0 wrong) = F(-thr + sens - c0),   BER = (P1 + P0) / 2.
// Jitter mixes phases: BER(tau) = sum_m w_m BER_0(tau + m dt), w_m a sampled N(0, jitter_rms^2).
// The open width is the longest run of phases with BER <= ber; the inner height at a phase is 2 v, with v the
// level that the jitter-mixed ones' distribution undershoots with probability ber. The sampling phase is the
// centre of the longest run of phases open on both paths (a recovered clock's, one for both slicers); the
// height printed is the one there (the best phase's beside it). The alignment returned is the one of the least
// margin (then the least height); the least height over all the alignments, each at its own sampling phase, is
// returned beside it with its own alignment (the two alignments may differ). The peak-distortion
// height 2 (c0 - sum |c_k| - sum |c'_k|) (no noise or jitter) is given beside it, at its best phase.
// The aggressor's bit phase is swept as a whole-bit delay; with its bits independent of the victim's it
// moves no statistical eye (the tie goes to the lowest phase). Its edge offset is swept over one UI.
#include "stateye.h"

#include <algorithm>
#include <cmath>

namespace rx {

namespace {

// pdf <- pdf * (delta(x - c) + delta(x + c)) / 2 on a grid of bin width dv.
void two_point(std::vector<double>& pdf, std::vector<double>& tmp, double c, double dv) {
    double s = std::fabs(c) / dv;
    long i0 = static_cast<long>(std::floor(s));
    double f = s - i0;
    long n = static_cast<long>(pdf.size());
    std::fill(tmp.begin(), tmp.end(), 0.0);
    for (long i = 0; i < n; ++i) {
        double p = pdf[i];
        if (p == 0) continue;
        double h = 0.5 * p;
        long a = i + i0, b = i + i0 + 1, c2 = i - i0, d = i - i0 - 1;
        if (a < n) tmp[a] += h * (1 - f); else tmp[n - 1] += h * (1 - f);
        if (b < n) tmp[b] += h * f; else tmp[n - 1] += h * f;
        if (c2 >= 0) tmp[c2] += h * (1 - f); else tmp[0] += h * (1 - f);
        if (d >= 0) tmp[d] += h * f; else tmp[0] += h * f;
    }
    pdf.swap(tmp);
}

void gauss_conv(std::vector<double>& pdf, std::vector<double>& tmp, double sigma, double dv) {
    if (sigma < 0.25 * dv) return;
    long half = static_cast<long>(std::ceil(8 * sigma / dv));
    std::vector<double> k(2 * half + 1);
    double sum = 0;
    for (long j = -half; j <= half; ++j) sum += k[j + half] = std::exp(-0.5 * (j * dv / sigma) * (j * dv / sigma));
    for (auto& x : k) x /= sum;
    long n = static_cast<long>(pdf.size());
    std::fill(tmp.begin(), tmp.end(), 0.0);
    for (long i = 0; i < n; ++i) {
        double p = pdf[i];
        if (p == 0) continue;
        for (long j = -half; j <= half; ++j) {
            long m = std::min(std::max(i + j, 0L), n - 1);
            tmp[m] += p * k[j + half];
        }
    }
    pdf.swap(tmp);
}

double at(const std::vector<double>& h, long i) { return (i >= 0 && i < static_cast<long>(h.size())) ? h[i] : 0.0; }

// F(x) from a CDF table on the grid x_i = (i - n/2) dv (value at the upper edge of bin i), linear between bins.
double cdf_at(const std::vector<double>& F, double x, double dv) {
    long n = static_cast<long>(F.size());
    double u = x / dv + n / 2 - 0.5;
    if (u < 0) return 0.0;
    long i = static_cast<long>(std::floor(u));
    if (i >= n - 1) return 1.0;
    double f = u - i;
    return F[i] * (1 - f) + F[i + 1] * f;
}

}  // namespace

EyeResult stat_eye(const EyeInput& in) {
    const long S = std::lround(in.ui / in.dt);
    const long nc = std::lround(in.t_cursor / in.dt);
    const long span = std::lround(in.span_ui * S);
    long jt = in.jitter_rms >= 0.25 * in.dt ? static_cast<long>(std::ceil(7 * in.jitter_rms / in.dt)) : 0;
    std::vector<double> w(2 * jt + 1);
    {
        double sum = 0;
        for (long m = -jt; m <= jt; ++m)
            sum += w[m + jt] = jt ? std::exp(-0.5 * std::pow(m * in.dt / in.jitter_rms, 2)) : 1.0;
        for (auto& x : w) x /= sum;
    }
    const long lo = nc - span - jt, hi = nc + span + jt;   // phases whose distributions are built
    const long np = hi - lo + 1;

    // The voltage grid: wide enough for every cursor sum at every phase.
    double R = 0;
    long nv_cur = static_cast<long>(in.h_v.size()) / S + 2;
    long na_cur = 0;
    for (auto& h : in.h_agg) na_cur = std::max(na_cur, static_cast<long>(h.size()) / S + 3);
    for (long m = 0; m < S; ++m) {
        double r = 0;
        for (long k = -nv_cur; k <= nv_cur; ++k) r += std::fabs(at(in.h_v, m + k * S));
        for (auto& h : in.h_agg)
            for (long k = -na_cur; k <= na_cur; ++k) r += std::fabs(at(h, m + k * S));
        R = std::max(R, r);
    }
    R += 2 * std::fabs(in.h1) + 10 * in.noise_rms + 2 * in.sens + std::fabs(in.thr[0]) + std::fabs(in.thr[1]);
    const long NV = 2048;
    const double dv = 2 * R / NV;

    // The victim's ISI and the noise at each phase (independent of the aggressor's alignment).
    std::vector<std::vector<double>> base(np);
    std::vector<double> c0(np);
    std::vector<double> tmp(NV);
    for (long ip = 0; ip < np; ++ip) {
        long n = lo + ip;
        std::vector<double> pdf(NV, 0.0);
        pdf[NV / 2] = 1.0;
        c0[ip] = at(in.h_v, n);
        for (long k = -nv_cur; k <= nv_cur; ++k) {
            if (k == 0) continue;
            double c = at(in.h_v, n + k * S);
            if (k == 1) c -= in.h1 * (1 - in.fb_resid);
            if (k == 3) c -= in.h1 * in.fb_resid;
            if (std::fabs(c) > 1e-6 * dv) two_point(pdf, tmp, c, dv);
        }
        gauss_conv(pdf, tmp, in.noise_rms, dv);
        base[ip] = pdf;
    }

    EyeResult worst;
    bool have = false;
    double least_h = 0, least_edge = 0;
    int least_bp = 0;
    std::vector<std::vector<double>> F(np, std::vector<double>(NV));
    for (int bp = 0; bp < std::max(1, in.n_bitphase); ++bp) {
        for (int ie = 0; ie < std::max(1, in.n_edge); ++ie) {
            long so = (ie * S) / std::max(1, in.n_edge) + bp * S;   // the aggressor's delay in steps
            for (long ip = 0; ip < np; ++ip) {
                long n = lo + ip;
                std::vector<double> pdf = base[ip];
                for (auto& h : in.h_agg)
                    for (long k = -na_cur - 3; k <= na_cur + 3; ++k) {
                        double c = at(h, n + k * S - so);
                        if (std::fabs(c) > 1e-6 * dv) two_point(pdf, tmp, c, dv);
                    }
                double acc = 0;
                for (long i = 0; i < NV; ++i) F[ip][i] = (acc += pdf[i]);
            }
            EyeResult r;
            r.agg_bit_phase = bp;
            r.agg_edge_offset_s = ie * in.ui / std::max(1, in.n_edge);
            // Widths at each path's threshold; the error rate at each phase is kept as the bathtub.
            for (long n = nc - span; n <= nc + span; ++n)
                r.tub_phase_ui.push_back(static_cast<double>(n - nc) / S);
            for (int path = 0; path < 2; ++path) {
                long run = 0, best = 0;
                for (long n = nc - span; n <= nc + span; ++n) {
                    double ber = 0;
                    for (long m = -jt; m <= jt; ++m) {
                        long ip = n + m - lo;
                        double p1 = cdf_at(F[ip], in.thr[path] + in.sens - c0[ip], dv);
                        double p0 = cdf_at(F[ip], -in.thr[path] + in.sens - c0[ip], dv);
                        ber += w[m + jt] * 0.5 * (p1 + p0);
                    }
                    r.tub_ber[path].push_back(ber);
                    run = ber <= in.ber ? run + 1 : 0;
                    best = std::max(best, run);
                }
                r.width_ui[path] = best > 0 ? static_cast<double>(best) / S : 0.0;
            }
            r.margin_ui = std::min(r.width_ui[0], r.width_ui[1]);
            // The sampling phase, as a recovered clock would put it: the centre of the longest run of phases
            // open on both paths at once (one clock for both slicers: the odd one samples the same phase of
            // its own bits); with no phase open on both, the phase of the least error rate of the worse path
            // (the first such, then the middle of a tie's run).
            {
                const long np_ = 2 * span + 1;
                long run = 0, best = 0, best_end = -1;
                for (long i = 0; i < np_; ++i) {
                    bool open = r.tub_ber[0][i] <= in.ber && r.tub_ber[1][i] <= in.ber;
                    run = open ? run + 1 : 0;
                    if (run > best) { best = run; best_end = i; }
                }
                double centre;
                if (best > 0) {
                    centre = best_end - 0.5 * (best - 1);
                } else {
                    long i0 = 0, i1 = 0;
                    double lo_ber = 2;
                    for (long i = 0; i < np_; ++i) {
                        double b = std::max(r.tub_ber[0][i], r.tub_ber[1][i]);
                        if (b < lo_ber) { lo_ber = b; i0 = i1 = i; }
                        else if (b == lo_ber && i1 == i - 1) i1 = i;
                    }
                    centre = 0.5 * (i0 + i1);
                }
                r.n_sample = (nc - span) + centre;
                r.t_sample = r.n_sample * in.dt;
            }
            // Inner height: the level v that the ones undershoot with probability ber, at each phase; the
            // figure is the height at the sampling phase (the mean of the two phases beside it when it falls
            // between two), the best phase's is given beside it.
            std::vector<double> hs;
            for (long n = nc - span; n <= nc + span; ++n) {
                double vlo = -R, vhi = R;
                for (int it = 0; it < 40; ++it) {
                    double v = 0.5 * (vlo + vhi), g = 0;
                    for (long m = -jt; m <= jt; ++m) {
                        long ip = n + m - lo;
                        g += w[m + jt] * cdf_at(F[ip], v - c0[ip], dv);
                    }
                    (g > in.ber ? vhi : vlo) = v;
                }
                double h = 2 * 0.5 * (vlo + vhi);
                hs.push_back(h);
                if (h > r.height_best_v || n == nc - span) {
                    r.height_best_v = h;
                    r.t_best = n * in.dt;
                }
            }
            {
                double u = r.n_sample - (nc - span);
                long a = static_cast<long>(std::floor(u)), b = static_cast<long>(std::ceil(u));
                r.height_v = 0.5 * (hs[a] + hs[b]);
            }
            // Peak distortion: every cursor against the main one at once, no noise, no jitter.
            for (long n = nc - span; n <= nc + span; ++n) {
                double c = at(in.h_v, n), isi = 0;
                for (long k = -nv_cur; k <= nv_cur; ++k) {
                    if (k == 0) continue;
                    double ck = at(in.h_v, n + k * S);
                    if (k == 1) ck -= in.h1 * (1 - in.fb_resid);
                    if (k == 3) ck -= in.h1 * in.fb_resid;
                    isi += std::fabs(ck);
                }
                for (auto& h : in.h_agg)
                    for (long k = -na_cur - 3; k <= na_cur + 3; ++k) isi += std::fabs(at(h, n + k * S - so));
                double hp = 2 * (c - isi);
                if (hp > r.height_pd_v || n == nc - span) r.height_pd_v = hp;
            }
            // the least height over the alignments, each at its own sampling phase (the first of a tie)
            if (!have || r.height_v < least_h) {
                least_h = r.height_v;
                least_bp = bp;
                least_edge = r.agg_edge_offset_s;
            }
            if (!have || r.margin_ui < worst.margin_ui ||
                (r.margin_ui == worst.margin_ui && r.height_v < worst.height_v)) {
                worst = r;
            }
            have = true;
        }
    }
    worst.height_least_v = std::max(0.0, least_h);
    worst.height_least_agg_bit_phase = least_bp;
    worst.height_least_agg_edge_offset_s = least_edge;
    if (worst.height_v < 0) worst.height_v = 0;
    if (worst.height_pd_v < 0) worst.height_pd_v = 0;
    return worst;
}

}  // namespace rx
