// ilinkctlerx model: the parameter file (format: the model's README, section "The parameter file").
// Every figure of a circuit that the model uses is a field here; none is
// typed into the model's source.
#pragma once

#include <string>
#include <vector>

namespace rx {

struct Params {
    std::string corner;          // corner name (word)
    double ui_s = 0;             // unit interval, s
    double tx_amp_v = 0;         // bench transmitter's differential EMF amplitude (half its peak-to-peak), V

    // Channel: differential voltage at the pads for a one-UI pulse of unit EMF amplitude (30 ps edges),
    // every pulse_dt_s from the pulse's start; victim pair and aggressor (far-end crosstalk) pair.
    double pulse_dt_s = 0;
    std::vector<double> pulse_victim_v;
    std::vector<double> pulse_fext_v;

    // CTLE stages by code (rs + 8*cs): H(s) = k (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)).
    std::vector<double> ctle1_k, ctle1_z_hz, ctle1_p1_hz, ctle1_p2_hz, ctle1_fit_err_db;
    std::vector<double> ctle2_k, ctle2_z_hz, ctle2_p1_hz, ctle2_p2_hz, ctle2_fit_err_db;

    double buf_k = 0, buf_p_hz = 0;   // ugbuf: buf_k / (1 + s/wp)
    double sum_k = 0, sum_p_hz = 0;   // a summer's main path: sum_k / (1 + s/wp)

    // The stages' excess delay against their fits (the fits take the magnitude only; py/ilink/chaindelay.py), s:
    // ctle1 and ctle2 by code, ugbuf and the summer. The summer's main path is delayed by their sum at the codes in
    // use (Chain), so that the sampling phase of the model, the AMI library and the lane is the transistors'.
    // Optional as a group (files written before they were measured): absent, no delay (have_chain_delay false,
    // and rx_stateye prints chain_delay_counted = 0); given in part, the file is refused.
    std::vector<double> ctle1_delay_s, ctle2_delay_s;
    double buf_delay_s = 0, sum_delay_s = 0;
    bool have_chain_delay = false;

    std::vector<double> os_v;    // 128: offset at the summer input per os code, V
    std::vector<double> tap_v;   // 64: h1 at the summer output per tap code, V (positive: a previous 1 lowers it)
    std::vector<double> trim_v;  // 128: slicer threshold shift at d per 7-bit trim code from the mid code 64's, V
                                 //      (the even slicer's; offset-binary, a higher code a higher threshold)
    std::vector<double> trimo_v; // 128: the odd slicer's own (required: no other slicer's list stands for it)
    std::vector<double> trimx_v; // 128: the error slicer's own (required, likewise)
    std::vector<double> lvl_v;   // 64: error slicer threshold shift at d per lvl code, V

    double slicer_sens_v = 0;    // smallest input resolved right at 5 GHz, V at d
    double slicer_ckq_s = 0;     // clock-to-q at that input, s
    double slicer_tau_s = 0;     // regeneration time constant, s
    double dfe_loop_s = 0;       // slicer clock edge to the other summer settled within 10 %, s

    double noise_in_v_rms = 0;   // noise at the summer input, V rms
    double slicer_noise_v_rms = 0;  // the slicer's own input-referred noise at d, V rms (optional key: absent, none
    bool have_slicer_noise = false; //   is counted, and rx_stateye says so)
    double jitter_rms_s = 0;     // random jitter of the sampling clock, s rms (assumed)

    double off_buf_v = 0, off_even_v = 0, off_odd_v = 0, off_err_v = 0;  // offsets at the summer input, V

    int e_pos = 0;               // e_k is the error decision at bit 8k + e_pos of the stream from the word's q0 (even, 0..30)
    int agg_bit_phase = 0;       // aggressor's bit phase against the victim, bits
    double agg_edge_offset_s = 0;// aggressor's edge offset against the victim, s

    std::vector<std::string> header;  // the file's leading comment lines (the run that wrote it)
};

// Reads a parameter file. Returns true on success; on failure returns false and sets err to a message
// that names the file, the line and the key.
bool read_params(const std::string& path, Params& p, std::string& err);

// Parses parameter text (the file's contents); `where` names the source in messages.
bool parse_params(const std::string& text, const std::string& where, Params& p, std::string& err);

}  // namespace rx
