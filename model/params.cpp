// ilinkctlerx model: reader of the parameter file (format: the model's README, "The parameter file").
// Lines `key = value`; a value is one number, a word, or numbers separated by spaces; `#` starts a comment.
// A missing key (the four chain delays alone may be absent, together), an unknown key, a repeated key, a list of the wrong
// length, a non-number or a value out of its physical range is an error whose message names the key.
// read_params refuses what is not a regular file (a FIFO, a device, a directory), a file over 4 MiB, a line over 1 MiB,
// an empty or unreadable file and one holding a NUL byte.
#include "params.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <sys/stat.h>

namespace rx {

namespace {

enum class Kind { Word, Number, Int, List };

struct Key {
    const char* name;
    Kind kind;
    int length;        // List: the required length; -1: any length >= 2 (the pulse responses, equal to each other)
    int positive;      // 1: every number must be > 0; 0: any finite number; 2: >= 0
    std::string* w;
    double* d;
    int* i;
    std::vector<double>* v;
};

std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t\r\n");
    if (a == std::string::npos) return "";
    size_t b = s.find_last_not_of(" \t\r\n");
    return s.substr(a, b - a + 1);
}

bool to_number(const std::string& tok, double& x) {
    if (tok.empty()) return false;
    const char* s = tok.c_str();
    char* end = nullptr;
    errno = 0;
    x = std::strtod(s, &end);
    if (end == s || *end != '\0' || errno == ERANGE) return false;
    return std::isfinite(x);
}

}  // namespace

bool parse_params(const std::string& text, const std::string& where, Params& p, std::string& err) {
    p = Params();
    std::vector<Key> keys = {
        {"corner", Kind::Word, 0, 0, &p.corner, nullptr, nullptr, nullptr},
        {"ui_s", Kind::Number, 0, 1, nullptr, &p.ui_s, nullptr, nullptr},
        {"tx_amp_v", Kind::Number, 0, 1, nullptr, &p.tx_amp_v, nullptr, nullptr},
        {"pulse_dt_s", Kind::Number, 0, 1, nullptr, &p.pulse_dt_s, nullptr, nullptr},
        {"pulse_victim_v", Kind::List, -1, 0, nullptr, nullptr, nullptr, &p.pulse_victim_v},
        {"pulse_fext_v", Kind::List, -1, 0, nullptr, nullptr, nullptr, &p.pulse_fext_v},
        {"ctle1_k", Kind::List, 64, 1, nullptr, nullptr, nullptr, &p.ctle1_k},
        {"ctle1_z_hz", Kind::List, 64, 1, nullptr, nullptr, nullptr, &p.ctle1_z_hz},
        {"ctle1_p1_hz", Kind::List, 64, 1, nullptr, nullptr, nullptr, &p.ctle1_p1_hz},
        {"ctle1_p2_hz", Kind::List, 64, 1, nullptr, nullptr, nullptr, &p.ctle1_p2_hz},
        {"ctle1_fit_err_db", Kind::List, 64, 2, nullptr, nullptr, nullptr, &p.ctle1_fit_err_db},
        {"ctle2_k", Kind::List, 64, 1, nullptr, nullptr, nullptr, &p.ctle2_k},
        {"ctle2_z_hz", Kind::List, 64, 1, nullptr, nullptr, nullptr, &p.ctle2_z_hz},
        {"ctle2_p1_hz", Kind::List, 64, 1, nullptr, nullptr, nullptr, &p.ctle2_p1_hz},
        {"ctle2_p2_hz", Kind::List, 64, 1, nullptr, nullptr, nullptr, &p.ctle2_p2_hz},
        {"ctle2_fit_err_db", Kind::List, 64, 2, nullptr, nullptr, nullptr, &p.ctle2_fit_err_db},
        {"buf_k", Kind::Number, 0, 1, nullptr, &p.buf_k, nullptr, nullptr},
        {"buf_p_hz", Kind::Number, 0, 1, nullptr, &p.buf_p_hz, nullptr, nullptr},
        {"sum_k", Kind::Number, 0, 1, nullptr, &p.sum_k, nullptr, nullptr},
        {"sum_p_hz", Kind::Number, 0, 1, nullptr, &p.sum_p_hz, nullptr, nullptr},
        {"os_v", Kind::List, 128, 0, nullptr, nullptr, nullptr, &p.os_v},
        {"tap_v", Kind::List, 64, 0, nullptr, nullptr, nullptr, &p.tap_v},
        {"trim_v", Kind::List, 128, 0, nullptr, nullptr, nullptr, &p.trim_v},
        {"trimo_v", Kind::List, 128, 0, nullptr, nullptr, nullptr, &p.trimo_v},
        {"trimx_v", Kind::List, 128, 0, nullptr, nullptr, nullptr, &p.trimx_v},
        {"lvl_v", Kind::List, 64, 0, nullptr, nullptr, nullptr, &p.lvl_v},
        {"ctle1_delay_s", Kind::List, 64, 0, nullptr, nullptr, nullptr, &p.ctle1_delay_s},
        {"ctle2_delay_s", Kind::List, 64, 0, nullptr, nullptr, nullptr, &p.ctle2_delay_s},
        {"buf_delay_s", Kind::Number, 0, 0, nullptr, &p.buf_delay_s, nullptr, nullptr},
        {"sum_delay_s", Kind::Number, 0, 0, nullptr, &p.sum_delay_s, nullptr, nullptr},
        {"slicer_sens_v", Kind::Number, 0, 2, nullptr, &p.slicer_sens_v, nullptr, nullptr},
        {"slicer_ckq_s", Kind::Number, 0, 2, nullptr, &p.slicer_ckq_s, nullptr, nullptr},
        {"slicer_tau_s", Kind::Number, 0, 2, nullptr, &p.slicer_tau_s, nullptr, nullptr},
        {"dfe_loop_s", Kind::Number, 0, 2, nullptr, &p.dfe_loop_s, nullptr, nullptr},
        {"noise_in_v_rms", Kind::Number, 0, 2, nullptr, &p.noise_in_v_rms, nullptr, nullptr},
        {"jitter_rms_s", Kind::Number, 0, 2, nullptr, &p.jitter_rms_s, nullptr, nullptr},
        {"slicer_noise_v_rms", Kind::Number, 0, 2, nullptr, &p.slicer_noise_v_rms, nullptr, nullptr},
        {"off_buf_v", Kind::Number, 0, 0, nullptr, &p.off_buf_v, nullptr, nullptr},
        {"off_even_v", Kind::Number, 0, 0, nullptr, &p.off_even_v, nullptr, nullptr},
        {"off_odd_v", Kind::Number, 0, 0, nullptr, &p.off_odd_v, nullptr, nullptr},
        {"off_err_v", Kind::Number, 0, 0, nullptr, &p.off_err_v, nullptr, nullptr},
        {"e_pos", Kind::Int, 0, 2, nullptr, nullptr, &p.e_pos, nullptr},
        {"agg_bit_phase", Kind::Int, 0, 0, nullptr, nullptr, &p.agg_bit_phase, nullptr},
        {"agg_edge_offset_s", Kind::Number, 0, 0, nullptr, &p.agg_edge_offset_s, nullptr, nullptr},
    };
    std::map<std::string, Key*> by_name;
    for (auto& k : keys) by_name[k.name] = &k;
    std::set<std::string> seen;
    std::map<std::string, int> line_of;   // the line each key was given on (1-based)

    std::istringstream in(text);
    std::string raw;
    int lineno = 0;
    bool in_header = true;
    bool read_all = false;               // true once every line is read: the checks across keys that follow
    // A message names the file and the line: while reading, the line read; in the checks made after the whole file
    // is read (ranges against ui_s, lengths against another key, keys given in part), the line of the key named,
    // and no line for a key that is missing.
    auto fail = [&](const std::string& key, const std::string& why) {
        std::ostringstream m;
        m << where;
        if (!read_all) m << ":" << lineno;
        else if (line_of.count(key)) m << ":" << line_of[key];
        m << ": ";
        if (!key.empty()) m << "key '" << key << "': ";
        m << why;
        err = m.str();
        return false;
    };
    while (std::getline(in, raw)) {
        ++lineno;
        if (raw.size() > (size_t(1) << 20)) return fail("", "a line longer than 1 MiB");
        std::string line = raw;
        size_t hash = line.find('#');
        if (hash != std::string::npos) {
            if (in_header && trim(line.substr(0, hash)).empty()) p.header.push_back(trim(line.substr(hash)));
            line = line.substr(0, hash);
        }
        line = trim(line);
        if (line.empty()) continue;
        in_header = false;
        size_t eq = line.find('=');
        if (eq == std::string::npos) return fail("", "not a `key = value` line: '" + line + "'");
        std::string name = trim(line.substr(0, eq));
        std::string value = trim(line.substr(eq + 1));
        auto it = by_name.find(name);
        if (it == by_name.end()) return fail(name, "unknown key");
        if (seen.count(name)) return fail(name, "given twice");
        seen.insert(name);
        line_of[name] = lineno;
        Key& k = *it->second;
        std::istringstream vs(value);
        std::vector<std::string> toks;
        std::string t;
        while (vs >> t) toks.push_back(t);
        if (toks.empty()) return fail(name, "no value");
        if (k.kind == Kind::Word) {
            if (toks.size() != 1) return fail(name, "expected one word, got " + std::to_string(toks.size()) + " items");
            *k.w = toks[0];
            continue;
        }
        std::vector<double> xs;
        for (const auto& tok : toks) {
            double x;
            if (!to_number(tok, x)) return fail(name, "not a finite number: '" + tok + "'");
            if (k.positive == 1 && !(x > 0)) return fail(name, "must be > 0, got " + tok);
            if (k.positive == 2 && !(x >= 0)) return fail(name, "must be >= 0, got " + tok);
            xs.push_back(x);
        }
        if (k.kind == Kind::Number || k.kind == Kind::Int) {
            if (xs.size() != 1) return fail(name, "expected one number, got " + std::to_string(xs.size()));
            if (k.kind == Kind::Number) {
                *k.d = xs[0];
            } else {
                if (xs[0] != std::floor(xs[0]) || std::fabs(xs[0]) > 1e6) return fail(name, "not an integer: " + toks[0]);
                *k.i = static_cast<int>(xs[0]);
            }
            continue;
        }
        if (k.length > 0 && static_cast<int>(xs.size()) != k.length)
            return fail(name, "list of " + std::to_string(xs.size()) + " numbers, expected " + std::to_string(k.length));
        if (k.length < 0 && xs.size() < 2) return fail(name, "list of " + std::to_string(xs.size()) + " numbers, expected at least 2");
        *k.v = xs;
    }
    read_all = true;
    // slicer_noise_v_rms, trimo_v and trimx_v are required like every other key: no other figure stands for a
    // slicer's own noise or trim transfer (a file that means no slicer noise says slicer_noise_v_rms = 0)
    // the chain's four delay keys are optional as a group: all or none
    static const char* delay_keys[] = {"ctle1_delay_s", "ctle2_delay_s", "buf_delay_s", "sum_delay_s"};
    int n_delay = 0;
    for (auto* d : delay_keys) n_delay += seen.count(d) ? 1 : 0;
    if (n_delay > 0 && n_delay < 4)
        for (auto* d : delay_keys)
            if (!seen.count(d)) return fail(d, "missing (the chain's delays are given in part: all four or none)");
    p.have_chain_delay = n_delay == 4;
    for (auto& k : keys) {
        bool is_delay = false;
        for (auto* d : delay_keys) is_delay = is_delay || std::string(k.name) == d;
        if (!seen.count(k.name) && !is_delay) return fail(k.name, "missing");
    }
    if (!p.have_chain_delay) {
        p.ctle1_delay_s.assign(64, 0.0);
        p.ctle2_delay_s.assign(64, 0.0);
    }
    // a stage's excess beyond a quarter UI is not a delay of a stage (chaindelay.py refuses it as well)
    for (auto* v : {&p.ctle1_delay_s, &p.ctle2_delay_s})
        for (double x : *v)
            if (std::fabs(x) > p.ui_s / 4)
                return fail(v == &p.ctle1_delay_s ? "ctle1_delay_s" : "ctle2_delay_s", "a delay beyond a quarter UI");
    if (std::fabs(p.buf_delay_s) > p.ui_s / 4) return fail("buf_delay_s", "a delay beyond a quarter UI");
    if (std::fabs(p.sum_delay_s) > p.ui_s / 4) return fail("sum_delay_s", "a delay beyond a quarter UI");
    p.have_slicer_noise = seen.count("slicer_noise_v_rms") > 0;
    if (p.pulse_victim_v.size() != p.pulse_fext_v.size())
        return fail("pulse_fext_v", "list of " + std::to_string(p.pulse_fext_v.size()) + " numbers, expected " +
                                        std::to_string(p.pulse_victim_v.size()) + " (the length of pulse_victim_v)");
    if (p.e_pos % 2 != 0 || p.e_pos < 0 || p.e_pos > 30)
        return fail("e_pos", "must be an even bit 0 .. 30 (e_k is bit 8k + e_pos of the stream from the word's q0)");
    if (p.pulse_dt_s > p.ui_s / 4) return fail("pulse_dt_s", "coarser than UI/4: the pulse response is under-sampled");
    if (std::fabs(p.agg_edge_offset_s) > p.ui_s) return fail("agg_edge_offset_s", "more than one UI: give whole bits in agg_bit_phase");
    // Physical ranges of the slicer, the loop, the noise and the jitter (each bound a value no working slice of this
    // kind reaches, so a unit slip such as ns typed for ps is refused here, before the statistical eye's work, which
    // grows with the jitter's span in the eye's phase steps, is spent on it):
    // - the jitter: at most UI/20 rms (5 ps at 10 GBd); at 1e-12 the eye needs about +-7 sigma, so UI/20 alone
    //   closes 0.7 UI of it; the model's typed-in 0.3 ps is 0.003 UI;
    // - the input-referred noise of the chain and of a slicer: at most 50 mV rms each; at +-7 sigma that is 0.7 V,
    //   over the summer's whole +-0.35 V range (the characterisation gives about 1 to 2 mV);
    // - a slicer's clock-to-q and the DFE loop's settling: at most one UI (the half-rate loop must close within one
    //   UI to cancel h1); the regeneration time constant: at most UI/2 (one decade of regeneration in about a UI).
    if (p.jitter_rms_s > p.ui_s / 20) return fail("jitter_rms_s", "more than UI/20 rms: not a slice's jitter (a unit slip?)");
    if (p.noise_in_v_rms > 0.05) return fail("noise_in_v_rms", "more than 50 mV rms: not the chain's noise (a unit slip?)");
    if (p.have_slicer_noise && p.slicer_noise_v_rms > 0.05)
        return fail("slicer_noise_v_rms", "more than 50 mV rms: not a slicer's noise (a unit slip?)");
    if (p.slicer_ckq_s > p.ui_s) return fail("slicer_ckq_s", "more than one UI: not a slicer's clock-to-q");
    if (p.dfe_loop_s > p.ui_s) return fail("dfe_loop_s", "more than one UI: the half-rate loop would not close");
    if (p.slicer_tau_s > p.ui_s / 2) return fail("slicer_tau_s", "more than UI/2: not a latch's regeneration time constant");
    return true;
}

bool read_params(const std::string& path, Params& p, std::string& err) {
    // A regular file only: opening a FIFO blocks until a writer comes, and a device is no parameter file.
    struct stat st;
    if (stat(path.c_str(), &st) != 0) {
        err = path + ": cannot open the parameter file";
        return false;
    }
    if (!S_ISREG(st.st_mode)) {
        err = path + ": not a regular file (a FIFO, a device or a directory): not a parameter file";
        return false;
    }
    std::ifstream f(path, std::ios::binary);
    if (!f) {
        err = path + ": cannot open the parameter file";
        return false;
    }
    // Read at most kMaxFile + 1 bytes (a characterisation's file is about 60 kB): a huge file is refused rather than
    // read whole; an empty, unreadable or binary file too.
    const size_t kMaxFile = size_t(4) << 20;
    std::string text(kMaxFile + 1, '\0');
    f.read(&text[0], static_cast<std::streamsize>(text.size()));
    text.resize(static_cast<size_t>(f.gcount()));
    if (text.size() > kMaxFile) {
        err = path + ": more than 4 MiB: not a parameter file";
        return false;
    }
    if (text.empty()) {
        err = path + ": empty or unreadable: not a parameter file";
        return false;
    }
    if (text.find('\0') != std::string::npos) {
        err = path + ": holds a NUL byte: not a text parameter file";
        return false;
    }
    return parse_params(text, path, p, err);
}

}  // namespace rx
