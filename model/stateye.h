// ilinkctlerx model: the statistical eye with the one-tap DFE, the aggressor, noise and jitter.
#pragma once

#include <vector>

namespace rx {

struct EyeInput {
    double ui = 0, dt = 0;                    // unit interval; step of the pulse responses (ui/dt an integer)
    std::vector<double> h_v;                  // victim: the summer's response to one UI of the victim, from its start
    std::vector<std::vector<double>> h_agg;   // each aggressor's response at the same summer, same time origin
    double t_cursor = 0;                      // the victim's main cursor (the phase sweep is centred on it)
    double h1 = 0;                            // DFE tap at the summer output, V (positive: a previous 1 lowers it)
    double fb_resid = 0;                      // fraction of the feedback not yet settled at the next instant
    double noise_rms = 0;                     // at the slicer's input, V
    double jitter_rms = 0;                    // sampling clock, s
    double sens = 0;                          // slicer sensitivity, V: |y - thr| < sens counts as an error
    double thr[2] = {0, 0};                   // each path's threshold against the summer's linear waveform, V
    double ber = 1e-12;
    int n_edge = 16;                          // aggressor edge offsets swept over one UI (1: none)
    int n_bitphase = 2;                       // aggressor bit phases swept (1: none)
    double span_ui = 0.6;                     // phases swept: t_cursor +- span_ui UI
};

struct EyeResult {
    double margin_ui = 0;        // the narrower path's open width at ber (|y - thr| > sens), UI
    double width_ui[2] = {0, 0}; // even, odd
    double height_v = 0;         // the eye's inner height at ber (per polarity), at the sampling phase t_sample, V
    double t_sample = 0;         // the sampling phase: the centre of the longest run of phases open on both paths
                                 // (see stateye.cpp), s from the victim pulse's start (the transmitter's 50 % point)
    double n_sample = 0;         // the same in steps of dt (a half step when the run is even)
    double height_best_v = 0;    // the inner height at its best phase t_best, V
    double t_best = 0;           // that phase, s from the victim pulse's start
    double height_pd_v = 0;      // peak-distortion height: 2 (c0 - sum |cursors|), no noise or jitter, best phase, V
    int agg_bit_phase = 0;       // the worst aggressor alignment found (the least margin, then the least height)
    double agg_edge_offset_s = 0;
    double height_least_v = 0;   // the least inner height over every alignment, each at its own sampling phase, V
    int height_least_agg_bit_phase = 0;         // the alignment of that least height
    double height_least_agg_edge_offset_s = 0;
    std::vector<double> tub_phase_ui;  // the bathtub's phases: UI from the victim's main cursor
    std::vector<double> tub_ber[2];    // each path's error rate at each of those phases (even, odd)
};

// Sweeps the aggressor's alignment and returns the worst eye (the least margin, then the least height), with the
// least height over the alignments and its alignment beside it.
EyeResult stat_eye(const EyeInput& in);

}  // namespace rx
