// ilinkctlerx model: rx_stateye, the statistical eye at 1e-12 with the DFE, the aggressor, noise and jitter.
//   rx_stateye PARAMS [--c1 N] [--c2 N] [--tap N] [--lvl N] [--os N] [--trime N] [--trimo N] [--trimx N]
//              [--edges N] [--ber X] [--bathtub FILE]
// --c1/--c2: a stage's 6-bit code rs + 8 cs (default 36 = mid-scale rs 4, cs 4); the DACs default to mid-scale:
// --os, --trime, --trimo, --trimx 0..127 (default 64), --tap, --lvl 0..63 (default 32).
// Prints the worst aggressor alignment found (agg_bit_phase, agg_edge_offset_ps), sample_phase_ps (the centre of the
// opening common to both paths, from a victim bit's start at the transmitter), margin_1e12_ui (the narrower
// path's open width at the error rate, the slicer's sensitivity counted), eye_height_1e12_mv (the least inner
// height at the summer at the error rate over the alignments, with its own alignment; the height at the margin's
// alignment beside it) and the noise and jitter it assumed. --bathtub writes the worst
// alignment's error rate against the sampling phase, both paths, to FILE (columns: phase from the main cursor in
// UI, even, odd; a rate under 1e-300 is written as 1e-300).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>

#include "params.h"
#include "rx_model.h"
#include "stateye.h"

static int usage(const std::string& m) {
    std::fprintf(stderr, "rx_stateye: %s\nusage: rx_stateye PARAMS [--c1 N] [--c2 N] [--tap N] [--lvl N] [--os N] "
                         "[--trime N] [--trimo N] [--trimx N] [--edges N] [--ber X] [--bathtub FILE]\n", m.c_str());
    return 2;
}

int main(int argc, char** argv) {
    if (argc < 2) return usage("no parameter file");
    rx::Codes c;
    int c1 = c.ctle1(), c2 = c.ctle2(), edges = 16;
    double ber = 1e-12;
    std::string tub_path;
    for (int i = 2; i < argc; i += 2) {
        std::string a = argv[i];
        if (i + 1 >= argc) return usage(a + " needs a value");
        char* end;
        if (a == "--bathtub") {
            tub_path = argv[i + 1];
            if (tub_path.empty()) return usage("--bathtub needs a file name");
            continue;
        }
        if (a == "--ber") {
            ber = std::strtod(argv[i + 1], &end);
            if (*end || !(ber > 0 && ber < 0.5)) return usage("--ber must be a number in (0, 0.5)");
            continue;
        }
        long v = std::strtol(argv[i + 1], &end, 10);
        if (*end || !*argv[i + 1]) return usage(a + " needs an integer");
        if (a == "--c1") c1 = v;
        else if (a == "--c2") c2 = v;
        else if (a == "--tap") c.tap = v;
        else if (a == "--lvl") c.lvl = v;
        else if (a == "--os") c.os = v;
        else if (a == "--trime") c.trime = v;
        else if (a == "--trimo") c.trimo = v;
        else if (a == "--trimx") c.trimx = v;
        else if (a == "--edges") edges = v;
        else return usage("unknown argument " + a);
    }
    if (c1 < 0 || c1 > 63 || c2 < 0 || c2 > 63) return usage("--c1 and --c2 are 0..63 (rs + 8 cs)");
    if (edges < 1 || edges > 128) return usage("--edges is 1..128");
    c.c1rs = c1 % 8; c.c1cs = c1 / 8; c.c2rs = c2 % 8; c.c2cs = c2 / 8;
    std::string bad = rx::check_codes(c);
    if (!bad.empty()) return usage(bad);
    rx::Params p;
    std::string err;
    if (!rx::read_params(argv[1], p, err)) {
        std::fprintf(stderr, "rx_stateye: %s\n", err.c_str());
        return 1;
    }
    rx::EyeInput in;
    in.ui = p.ui_s;
    in.dt = p.ui_s / 128;
    size_t n = static_cast<size_t>(((p.pulse_victim_v.size() - 1) * p.pulse_dt_s + 20 * p.ui_s) / in.dt);
    in.h_v = rx::chain_pulse(p, c, in.dt, false, 0.0, n);
    in.h_agg.push_back(rx::chain_pulse(p, c, in.dt, true, 0.0, n));
    in.t_cursor = rx::cursor_time(p, c, in.dt);
    in.h1 = p.tap_v[c.tap];
    double tau_fb = (p.dfe_loop_s - p.slicer_ckq_s) / std::log(10.0);
    in.fb_resid = tau_fb > 0 ? std::exp(-std::max(0.0, p.ui_s - p.slicer_ckq_s) / tau_fb) : (p.ui_s > p.slicer_ckq_s ? 0 : 1);
    // the noise at the slicer's input: the summer's (its input's, through its gain) and the slicer's own, in
    // quadrature
    in.noise_rms = std::hypot(p.sum_k * p.noise_in_v_rms, p.slicer_noise_v_rms);
    in.jitter_rms = p.jitter_rms_s;
    in.sens = p.slicer_sens_v;
    // Thresholds against the linear waveform: the decision is y_lin + sum_k (os_v + off_buf) + sum_k off_path > trim_v.
    double shift = p.sum_k * (p.os_v[c.os] + p.off_buf_v);
    in.thr[0] = p.trim_v[c.trime] - p.sum_k * p.off_even_v - shift;
    in.thr[1] = p.trimo_v[c.trimo] - p.sum_k * p.off_odd_v - shift;
    in.ber = ber;
    in.n_edge = edges;
    in.n_bitphase = 2;
    rx::EyeResult r = rx::stat_eye(in);
    std::printf("# rx_stateye %s (corner %s), codes c1 %d c2 %d tap %d os %d trime %d trimo %d, error rate %.3g\n",
                argv[1], p.corner.c_str(), c1, c2, c.tap, c.os, c.trime, c.trimo, ber);
    std::printf("# the aggressor's bits are independent of the victim's: its bit phase moves no statistical eye "
                "(ties go to phase 0); its edge offset is swept over one UI in %d steps\n", edges);
    std::printf("agg_bit_phase = %d\n", r.agg_bit_phase);
    std::printf("agg_edge_offset_ps = %.3f\n", r.agg_edge_offset_s * 1e12);
    std::printf("width_even_1e12_ui = %.4f\n", r.width_ui[0]);
    std::printf("width_odd_1e12_ui = %.4f\n", r.width_ui[1]);
    std::printf("margin_1e12_ui = %.4f\n", r.margin_ui);
    std::printf("# the sampling phase: the centre of the longest run of phases open at the error rate on both paths "
                "(a recovered clock's, one for both slicers), ps from a victim bit's start at the transmitter (the "
                "pulse's 50 %% point: the channel's delay included); %.2f ps from the main cursor (the pulse's peak, "
                "where the logic's model samples); the height is the one there\n", (r.t_sample - in.t_cursor) * 1e12);
    std::printf("sample_phase_ps = %.2f\n", r.t_sample * 1e12);
    std::printf("# eye_height_1e12_mv: the least inner height over every aggressor alignment, each at its own sampling "
                "phase (its alignment beside it); eye_height_margin_alignment_1e12_mv: the height at the alignment of "
                "the least margin (agg_bit_phase, agg_edge_offset_ps above)\n");
    std::printf("eye_height_1e12_mv = %.3f\n", r.height_least_v * 1e3);
    std::printf("eye_height_agg_bit_phase = %d\n", r.height_least_agg_bit_phase);
    std::printf("eye_height_agg_edge_offset_ps = %.3f\n", r.height_least_agg_edge_offset_s * 1e12);
    std::printf("eye_height_margin_alignment_1e12_mv = %.3f\n", r.height_v * 1e3);
    std::printf("best_phase_ps = %.2f\n", r.t_best * 1e12);
    std::printf("eye_height_best_1e12_mv = %.3f\n", r.height_best_v * 1e3);
    std::printf("eye_height_pd_mv = %.3f\n", r.height_pd_v * 1e3);
    std::printf("h1_mv = %.3f\n", in.h1 * 1e3);
    std::printf("# victim cursors at the summer (mV), k = -1 .. 5 UI from the main one at %.2f ps:", in.t_cursor * 1e12);
    for (int k = -1; k <= 5; ++k) {
        long i = std::lround((in.t_cursor + k * p.ui_s) / in.dt);
        std::printf(" %.2f", (i >= 0 && i < static_cast<long>(in.h_v.size()) ? in.h_v[i] : 0.0) * 1e3);
    }
    std::printf("\n");
    if (!tub_path.empty()) {
        std::FILE* f = std::fopen(tub_path.c_str(), "w");
        if (!f) {
            std::fprintf(stderr, "rx_stateye: cannot write %s\n", tub_path.c_str());
            return 1;
        }
        std::fprintf(f, "# rx_stateye bathtub (model): %s, corner %s, worst aggressor alignment (bit phase %d, edge "
                        "offset %.3f ps), noise %.4g V rms at the summer input and %.4g V rms of the slicer's own%s, "
                        "%.4g V rms at the slicer, jitter %.4g s rms (assumed)\n"
                        "# phase_ui ber_even ber_odd\n", argv[1], p.corner.c_str(), r.agg_bit_phase,
                     r.agg_edge_offset_s * 1e12, p.noise_in_v_rms, p.slicer_noise_v_rms,
                     p.have_slicer_noise ? "" : " (not in the parameter file: not counted)", in.noise_rms,
                     p.jitter_rms_s);
        for (size_t k = 0; k < r.tub_phase_ui.size(); ++k)
            std::fprintf(f, "%.5f %.4e %.4e\n", r.tub_phase_ui[k], std::max(1e-300, r.tub_ber[0][k]),
                         std::max(1e-300, r.tub_ber[1][k]));
        if (std::fclose(f) != 0) {
            std::fprintf(stderr, "rx_stateye: writing %s failed\n", tub_path.c_str());
            return 1;
        }
    }
    std::printf("# noise and jitter behind margin_1e12_ui, the widths, sample_phase_ps, eye_height_1e12_mv and the "
                "bathtub: %.4g V rms at the summer input (the parameter file's noise_in_v_rms), %.4g V rms of the "
                "slicer's own (%s), %.4g V rms at the slicer in all; jitter %.4g s rms, the parameter file's "
                "jitter_rms_s, an assumption (its header gives the reason)\n", p.noise_in_v_rms, p.slicer_noise_v_rms,
                p.have_slicer_noise ? "the parameter file's slicer_noise_v_rms" : "no slicer_noise_v_rms in the "
                "parameter file: not counted", in.noise_rms, p.jitter_rms_s);
    std::printf("assumed_noise_v_rms = %.4g\n", p.noise_in_v_rms);
    std::printf("assumed_slicer_noise_v_rms = %.4g\n", p.slicer_noise_v_rms);
    std::printf("slicer_noise_counted = %d\n", p.have_slicer_noise ? 1 : 0);
    std::printf("noise_at_slicer_v_rms = %.4g\n", in.noise_rms);
    std::printf("assumed_jitter_s_rms = %.4g\n", p.jitter_rms_s);
    // the chain's excess delay at these codes (the summer's main path delayed by it: sample_phase_ps includes it)
    rx::Chain ch;
    ch.set(p, c, in.dt);
    std::printf("# the chain's excess delay against its fits at codes %d/%d: %.2f ps (%s); the pulses, the main "
                "cursor and sample_phase_ps include it\n", c1, c2, ch.delay_s * 1e12,
                p.have_chain_delay ? "the parameter file's ctle1_delay_s, ctle2_delay_s, buf_delay_s, sum_delay_s"
                                   : "no chain delays in the parameter file: none counted");
    std::printf("chain_delay_ps = %.3f\n", ch.delay_s * 1e12);
    std::printf("chain_delay_counted = %d\n", p.have_chain_delay ? 1 : 0);
    return 0;
}
