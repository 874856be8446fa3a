// ilinkctlerx IBIS-AMI receiver model: AMI_Init, AMI_GetWave and AMI_Close around the slice's C++ model
// (model/params.cpp, model/rx_model.cpp, model/stateye.cpp: the same source as the logic's bench uses).
//
// Parameters (AMI_parameters_in, Model_Specific in ilinkctlerx_rx.ami, whose defaults are the codes the logic's
// training found on the model at tt; a parameter absent from the string takes the model's mid-scale code):
//   params_file  empty: the corner's own parameter file, ilinkctlerx_CORNER.params, read from the library's own
//                folder only (found by dladdr when the library is loaded; never from the host's working directory).
//                Given: that file (the model's format); a relative path is looked up in the host's working
//                directory, then beside the library, and refused when both hold a file of that name that differ.
//                The message names the full path read.
//   corner       a corner name (letters, digits, '_'; the shipped files: tt, ss_hot, ss_cold, ff_cold; a file
//                given explicitly may name any corner): picks the corner's own file, and the file read must name it
//   ctle1_code, ctle2_code  stage codes rs + 8 cs (0..63); os_code (0..127, offset-binary, 64 the middle);
//   trime_code, trimo_code (0..127, 7 bits, offset-binary, 64 zero; a higher code a higher threshold: the
//                parameter file's trim_v, trimo_v, 128 entries)
//   dfe_mode     fixed: h1 = tap_v[tap_code]; off: no feedback
//   tap_code     0..63, unipolar: code 0 is no tap, h1 grows with the code
//   agg_edges    1..128: the aggressor rows' edge offsets swept over one UI in Init's eye (absent: 1)
//
// AMI_Init: every row of the impulse matrix (the victim first, then one row per aggressor, V/s at
//   sample_interval) goes through the receiver's linear chain (ctle1, ctle2, ugbuf, the summer's main path,
//   each at its code), in place (Init_Returns_Impulse). The stages are stepped at sample_interval / k, k the
//   least integer that makes the internal step at most UI/64; the input is interpolated linearly in between and
//   the output taken back at the host's samples. From the returned rows the statistical eye at 1e-12 is worked
//   out with the one-tap DFE, every aggressor row's edge offset swept over one UI (agg_edges steps, the worst
//   kept), each slicer's threshold (its own trim transfer, trim_v or trimo_v, and its measured offset, off_even_v
//   or off_odd_v), and the noise and jitter of the parameter file: AMI_parameters_out gives eye_height_1e12_mv
//   (the least over the alignments, each at its sampling phase, with its alignment; the height at the margin's
//   alignment beside it), margin_1e12_ui, sample_phase_ps, cursor_phase_ps, h1_mv, noise_v_rms and
//   jitter_s_rms. The returned victim row holds the DFE's tap as an ideal decision (the previous bit's h1 taken off
//   the next instant's UI), for hosts that work from Init alone; GetWave applies the DFE from its own decisions.
// AMI_GetWave: the pad waveform through the same chain, then the half-rate DFE: at each sampling instant
//   t_j = j UI + phi (phi: the statistical eye's sampling phase modulo UI, the centre of the opening common to
//   both paths, as rx_stateye prints it; AMI_parameters_out gives it, sample_phase_ps, beside the main
//   cursor's, cursor_phase_ps), the even (j even) or odd
//   summer is sliced; its feedback from the other path settles as in the model (slicer_ckq_s, dfe_loop_s).
//   The returned waveform is the input of the slicer of the nearest instant, its threshold removed, blended
//   linearly with the other summer's across the middle half of the UI (one continuous waveform):
//     w(t) = y_main(t) + sum_k (os_v[os] + off_buf_v) - h1 g_other(t) + sum_k off_path - trim_path_v[trim_path],
//   so a host's eye about 0 V at the clock times is the slicer's. clock_times: t_j - UI/2 (those >= 0), ended by -1.
//   No noise or jitter is added (the host adds its own; the model's assumption is in AMI_Init's output).
//   AMI_parameters_out of GetWave is the root alone, (ilinkctlerx_rx): the figures are Init's.
// Every failure returns 0 with a message in msg (AMI_Init) or AMI_parameters_out (both), quickly: the inputs are
// bounded (ami/README.md, "Limits") before any work, and the reason is printed on stderr. The host's buffer (the
// impulse matrix, the waveform) is zeroed, so that a host that ignores the return code sees no signal, only once
// the call's sizes have passed every bound (the buffer a successful call would write): a call refused by a bound
// on its sizes (row_size, aggressors, samples a bit, the work bound, wave_size), or before they could be checked
// (a garbled parameter string), writes nothing there. Nothing throws across the C boundary.
#include <cctype>
#include <charconv>
#include <climits>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <system_error>
#include <exception>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include <dlfcn.h>
#include <sys/stat.h>
#include <unistd.h>

#include "../model/params.h"
#include "../model/rx_model.h"
#include "../model/stateye.h"

// The glibc the library needs (ami/README.md, "Platform"): built on glibc 2.41, a call to fmod or hypot binds
// to its newest symbol version (fmod@GLIBC_2.38, hypot@GLIBC_2.35: the same functions without the old SVID
// error handling), which an older host's glibc lacks, so that the library would not load there. These two bind
// to the versions every x86-64 glibc has (GLIBC_2.2.5, which on a new glibc call the same implementation; the
// arguments here are finite, the divisor > 0). Integers are parsed with std::from_chars (header-only), not
// strtol, which g++ (_GNU_SOURCE) redirects to __isoc23_strtol@GLIBC_2.38. tests/test_ami.py reads the versions
// the built library needs (objdump -T).
__asm__(".symver fmod,fmod@GLIBC_2.2.5");
__asm__(".symver hypot,hypot@GLIBC_2.2.5");

namespace {

const char* kRoot = "ilinkctlerx_rx";

struct Model {
    rx::Params p;
    rx::Codes c;
    bool dfe = true;
    double ui = 0, dt = 0;     // host's bit time and sample interval
    int k = 1;                 // internal steps per host sample
    rx::Chain chain;
    double h1 = 0, shift = 0, thr[2] = {0, 0}, tau_fb = 1e-15;
    double phi = 0;            // sampling phase, s in [0, UI)
    // GetWave state
    long n_in = 0;             // host samples consumed
    double x_prev = 0;         // previous input sample
    double y_prev = 0;         // previous internal output
    long next_j = 0;           // next sampling instant index
    struct Fb { double ts, target, g0; };
    std::vector<Fb> fb[2];
    std::string msg, out, gw_out;   // out: AMI_Init's output parameters; gw_out: GetWave's
};

thread_local std::string g_msg;   // messages of a call that has no model memory

void set_msg(char** msg, std::string& store, const std::string& text) {
    store = text;
    if (msg) *msg = const_cast<char*>(store.c_str());
}

// ---- AMI_parameters_in: (root (name value) ...) ----------------------------------------------------------
struct Tok { int kind; std::string s; };  // 0 '(' 1 ')' 2 atom

bool lex(const char* in, std::vector<Tok>& t, std::string& err) {
    const char* s = in;
    while (*s) {
        unsigned char ch = static_cast<unsigned char>(*s);
        if (std::isspace(ch)) { ++s; continue; }
        if (ch == '(') { t.push_back({0, "("}); ++s; continue; }
        if (ch == ')') { t.push_back({1, ")"}); ++s; continue; }
        if (ch == '"') {
            const char* e = std::strchr(s + 1, '"');
            if (!e) { err = "unterminated string"; return false; }
            t.push_back({2, std::string(s + 1, e)});
            s = e + 1;
            continue;
        }
        if (ch < 32 || ch > 126) { err = "a character that is not printable ASCII"; return false; }
        const char* b = s;
        while (*s && !std::isspace(static_cast<unsigned char>(*s)) && *s != '(' && *s != ')' && *s != '"') ++s;
        t.push_back({2, std::string(b, s)});
        if (t.size() > 100000) { err = "parameter string too long"; return false; }
    }
    return true;
}

bool parse_params_in(const char* in, std::map<std::string, std::string>& kv, std::string& err) {
    if (!in) { err = "no parameter string"; return false; }
    if (std::strlen(in) > 65536) { err = "parameter string longer than 64 kB"; return false; }
    std::vector<Tok> t;
    if (!lex(in, t, err)) { err = "AMI_parameters_in: " + err; return false; }
    size_t i = 0;
    if (t.size() < 3 || t[0].kind != 0 || t[1].kind != 2) { err = "AMI_parameters_in must start '(ilinkctlerx_rx'"; return false; }
    if (t[1].s != kRoot) { err = "AMI_parameters_in: root '" + t[1].s + "' is not '" + kRoot + "'"; return false; }
    i = 2;
    while (i < t.size() && t[i].kind == 0) {
        if (i + 3 >= t.size() || t[i + 1].kind != 2 || t[i + 2].kind != 2 || t[i + 3].kind != 1) {
            err = "AMI_parameters_in: expected (name value) at item " + std::to_string(i);
            return false;
        }
        if (kv.count(t[i + 1].s)) { err = "AMI_parameters_in: '" + t[i + 1].s + "' given twice"; return false; }
        kv[t[i + 1].s] = t[i + 2].s;
        i += 4;
    }
    if (i + 1 != t.size() || t[i].kind != 1) { err = "AMI_parameters_in: unbalanced or trailing text after the parameters"; return false; }
    return true;
}

// Where a message about a parameter of AMI_parameters_in says it comes from (not from the parameter file).
const char* kFromString = "the host's parameter string (AMI_parameters_in, the .ami's Model_Specific): ";

// A decimal integer, the whole text (an optional '+' before a digit, or '-'): std::from_chars, no strtol.
bool parse_long(const std::string& s, long& x) {
    const char* b = s.data();
    const char* e = b + s.size();
    if (b != e && *b == '+' && b + 1 != e && std::isdigit(static_cast<unsigned char>(b[1]))) ++b;
    if (b == e) return false;
    auto r = std::from_chars(b, e, x, 10);
    return r.ec == std::errc() && r.ptr == e;
}

bool get_int(const std::map<std::string, std::string>& kv, const char* name, int lo, int hi, int& v, std::string& err) {
    auto it = kv.find(name);
    if (it == kv.end()) return true;   // the .ami's default stands
    long x = 0;
    if (!parse_long(it->second, x) || x < lo || x > hi) {
        err = std::string(kFromString) + "parameter " + name + " = '" + it->second + "' is not an integer in " +
              std::to_string(lo) + ".." + std::to_string(hi);
        return false;
    }
    v = static_cast<int>(x);
    return true;
}

// A corner's name: 1 to 64 letters, digits and '_' (it becomes part of a file name: no '/', no '.').
bool corner_name_ok(const std::string& c) {
    if (c.empty() || c.size() > 64) return false;
    for (unsigned char ch : c)
        if (!std::isalnum(ch) && ch != '_') return false;
    return true;
}

// ---- the chain at an internal step, stepped with linearly interpolated input --------------------------------
void run_row(Model& m, double* row, long n) {
    rx::Chain ch;
    ch.set(m.p, m.c, m.dt / m.k);
    ch.os_in = 0;
    double xp = 0;
    for (long i = 0; i < n; ++i) {
        double x = row[i], y = 0;
        for (int s = 1; s <= m.k; ++s) y = ch.step(xp + (x - xp) * s / m.k);
        xp = x;
        row[i] = y;
    }
}

double fb_value(const Model& m, int path, double t) {
    const auto& ev = m.fb[path];
    for (auto it = ev.rbegin(); it != ev.rend(); ++it)
        if (it->ts <= t) return it->target + (it->g0 - it->target) * std::exp(-(t - it->ts) / m.tau_fb);
    return 0.0;
}

void fb_event(Model& m, int path, double ts, double target) {
    auto& ev = m.fb[path];
    if (!ev.empty() && ts < ev.back().ts) ts = ev.back().ts;
    double g0 = fb_value(m, path, ts);
    ev.push_back({ts, target, g0});
    if (ev.size() > 8) ev.erase(ev.begin());
}

// Bounds of AMI_Init's inputs (ami/README.md, "Limits"): samples per bit, the magnitude of an impulse sample
// (V/s times the sample interval: the step of the response in one sample) and the work of the statistical eye.
const long kMaxSpb = 1024;
const double kMaxStepV = 1e3;
const long kMaxRow = 10000000;
// work = internal samples of a row x (1 + agg_edges x aggressors), the statistical eye's cursors x phases: 1e6 is
// about 8 to 15 s of one core (a row whose every cursor counts); with one aggressor swept over 64 edge offsets a
// row of 15384 internal samples (240 UI, 24 ns, at UI/64), with agg_edges 1 of 250000 (3900 UI), with none 1e6
const long long kMaxWork = 1000000;

// The library's own folder (where the .ami, the .ibs and the corners' parameter files are shipped), as a full
// path: dladdr of this library's own code gives the path it was loaded by, which may be relative to the host's
// working directory at the load, so it is made absolute (realpath) once, when the library is loaded (a static
// initialiser), before the host can change its working directory. Empty when it can't be found.
std::string find_library_dir() {
    Dl_info info;
    if (dladdr(reinterpret_cast<void*>(&find_library_dir), &info) == 0 || !info.dli_fname) return "";
    std::string p = info.dli_fname;
    size_t slash = p.rfind('/');
    std::string dir = slash == std::string::npos ? "." : (slash == 0 ? "/" : p.substr(0, slash));
    char* full = realpath(dir.c_str(), nullptr);
    if (!full) return "";
    std::string out = full;
    std::free(full);
    return out;
}
const std::string g_lib_dir = find_library_dir();

// A path in messages: the full path of an existing file (realpath), else the path as given, made absolute from
// the host's working directory when it is relative.
std::string full_path(const std::string& path) {
    char* full = realpath(path.c_str(), nullptr);
    if (!full) {
        if (path.empty() || path[0] == '/') return path;
        char* cwd = getcwd(nullptr, 0);
        if (!cwd) return path;
        std::string out = std::string(cwd) + "/" + path;
        std::free(cwd);
        return out;
    }
    std::string out = full;
    std::free(full);
    return out;
}

// A parameter file named explicitly: an absolute path as it is; a relative one in the host's working directory,
// then beside the library. When both places hold a file of that name and they are not the same file, the call is
// refused (a stale copy in the working directory must not be taken silently): false with err.
bool resolve_params(const std::string& name, std::string& path, std::string& err) {
    path = name;
    if (name.empty() || name[0] == '/') return true;
    struct stat here, beside;
    bool in_cwd = stat(name.c_str(), &here) == 0;
    std::string lib = g_lib_dir.empty() ? "" : g_lib_dir + "/" + name;
    bool in_lib = !lib.empty() && stat(lib.c_str(), &beside) == 0;
    if (in_cwd && in_lib && !(here.st_dev == beside.st_dev && here.st_ino == beside.st_ino)) {
        err = "params_file '" + name + "' names two different files, " + full_path(name) + " (the host's working "
              "directory) and " + lib + " (beside the library): give the full path of the one meant";
        return false;
    }
    if (!in_cwd && in_lib) path = lib;
    return true;
}

// The trained codes of a parameter file's header: the line "# trained codes at this corner ...: ctle1_code 56 (c1rs 0
// c1cs 7), ctle2_code 40 (...), tap_code 61, os_code 63, trime_code 63, trimo_code 66 (...)"; every "NAME_code N"
// pair on it. Returns false when there is no such line or it holds no pair.
bool trained_codes(const std::vector<std::string>& header, std::map<std::string, int>& out) {
    for (const auto& h : header) {
        if (h.rfind("# trained codes", 0) != 0) continue;
        std::istringstream in(h);
        std::string prev, tok;
        while (in >> tok) {
            if (prev.size() > 5 && prev.compare(prev.size() - 5, 5, "_code") == 0) {
                std::string t = tok;
                while (!t.empty() && (t.back() == ',' || t.back() == ')')) t.pop_back();
                long x = 0;
                if (parse_long(t, x) && x >= INT_MIN && x <= INT_MAX) out[prev] = static_cast<int>(x);
            }
            prev = tok;
        }
        return !out.empty();
    }
    return false;
}

std::string ps(double s) {
    char b[64];
    std::snprintf(b, sizeof b, "%.6g ps", s * 1e12);
    return b;
}

// A failed call must not look like a result to a host that ignores the return code (pyibis-ami 10.1 does):
// the buffer the host gave (the impulse matrix, or the waveform) is zeroed, so the host sees no signal rather
// than an unequalised one; the reason goes to AMI_parameters_out as (ilinkctlerx_rx (error "...")), and to
// stderr. n is 0 (nothing written) unless the call's sizes passed every bound: the host's row_size,
// aggressors and wave_size are its claims, and a claim that was refused (or not yet checked) is not written to.
const long kMaxWave = 100000000;
thread_local std::string g_out;
void fail_loudly(const std::string& why, double* buf, long n, char** params_out) {
    if (buf)
        for (long i = 0; i < n; ++i) buf[i] = 0.0;
    std::string q = why;
    for (auto& ch : q)
        if (ch == '"') ch = '\'';
    g_out = "(" + std::string(kRoot) + " (error \"" + q + "\"))";
    if (params_out) *params_out = const_cast<char*>(g_out.c_str());
    std::fprintf(stderr, "ilinkctlerx_rx: %s\n", why.c_str());
}

// sized: set once row_size, aggressors, the samples a bit and the work bound have all passed, so that the matrix
// may be zeroed on a refusal from then on (it is the matrix a successful call equalises in place).
long init_impl(double* imp, long row_size, long aggressors, double sample_interval, double bit_time,
               const char* params_in, char** params_out, void** handle, char** msg, bool& sized) {
    sized = false;
    if (!msg) return 0;
    if (!handle) { set_msg(msg, g_msg, "AMI_Init: no memory handle pointer"); return 0; }
    *handle = nullptr;
    if (!imp) { set_msg(msg, g_msg, "AMI_Init: the impulse matrix is empty (null)"); return 0; }
    if (row_size < 2) { set_msg(msg, g_msg, "AMI_Init: the impulse matrix is empty (row_size " + std::to_string(row_size) + ")"); return 0; }
    if (row_size > kMaxRow) { set_msg(msg, g_msg, "AMI_Init: row_size " + std::to_string(row_size) + " is absurd (more than 1e7 samples)"); return 0; }
    if (aggressors < 0 || aggressors > 64) { set_msg(msg, g_msg, "AMI_Init: aggressors = " + std::to_string(aggressors) + " is outside 0..64"); return 0; }
    if (!(bit_time > 0) || !std::isfinite(bit_time) || bit_time > 1e-6) { set_msg(msg, g_msg, "AMI_Init: the bit time must be > 0 and at most 1 us"); return 0; }
    if (!(sample_interval > 0) || !std::isfinite(sample_interval)) { set_msg(msg, g_msg, "AMI_Init: the sample interval must be a number > 0"); return 0; }
    if (sample_interval > bit_time / 2 || sample_interval < bit_time / kMaxSpb) {
        set_msg(msg, g_msg, "AMI_Init: the sample interval " + ps(sample_interval) + " is outside the bit time's 1/" +
                                std::to_string(kMaxSpb) + " to 1/2 (bit time " + ps(bit_time) + ")");
        return 0;
    }
    double spb = bit_time / sample_interval;
    if (std::fabs(spb - std::round(spb)) > 1e-6 * spb) {
        set_msg(msg, g_msg, "AMI_Init: the bit time must be an integer number (2 to " + std::to_string(kMaxSpb) +
                                ") of sample intervals (bit time " + ps(bit_time) + ", sample interval " + ps(sample_interval) + ")");
        return 0;
    }
    std::map<std::string, std::string> kv;
    std::string err;
    if (!parse_params_in(params_in, kv, err)) { set_msg(msg, g_msg, "AMI_Init: " + err); return 0; }
    static const char* known[] = {"params_file", "corner", "ctle1_code", "ctle2_code", "os_code", "trime_code",
                                  "trimo_code", "dfe_mode", "tap_code", "agg_edges"};
    for (auto& e : kv) {
        bool ok = false;
        for (auto* n : known) ok = ok || e.first == n;
        if (!ok) { set_msg(msg, g_msg, std::string("AMI_Init: ") + kFromString + "unknown parameter '" + e.first + "'"); return 0; }
    }
    // The corner: any name (letters, digits, '_'), checked against the file read (its `corner =` line). The shipped
    // files are tt, ss_hot, ss_cold and ff_cold; a file given explicitly may name another corner of the range.
    if (kv.count("corner") && !corner_name_ok(kv["corner"])) {
        set_msg(msg, g_msg, std::string("AMI_Init: ") + kFromString + "corner '" + kv["corner"] +
                                "' is not a corner name (1 to 64 letters, digits and '_')");
        return 0;
    }
    // params_file empty or absent: the corner's own file, ilinkctlerx_CORNER.params (corner tt when none is given),
    // from the library's own folder alone, so that one parameter, corner, switches the corner (the codes then
    // default to that file's trained codes) and no copy in the host's working directory is taken instead
    const bool own_file = !kv.count("params_file") || kv["params_file"].empty();
    std::string pfile;
    if (own_file) {
        if (g_lib_dir.empty()) {
            set_msg(msg, g_msg, "AMI_Init: params_file is empty (the corner's own file beside the library), but the "
                                "library's own folder could not be found (dladdr): give params_file");
            return 0;
        }
        pfile = g_lib_dir + "/ilinkctlerx_" + (kv.count("corner") ? kv["corner"] : std::string("tt")) + ".params";
    } else if (!resolve_params(kv["params_file"], pfile, err)) {
        set_msg(msg, g_msg, "AMI_Init: " + err);
        return 0;
    }
    // agg_edges absent from the string: 1, the host's alignment (as the codes absent take the model's mid-scale,
    // rx_stateye's defaults); a host sends the .ami's value (64, the model bench's sweep)
    int n_edge = 1;
    if (!get_int(kv, "agg_edges", 1, 128, n_edge, err)) { set_msg(msg, g_msg, "AMI_Init: " + err); return 0; }
    // The work, before anything is read or allocated: the chain's steps and the statistical eye's cursors.
    const long S0 = std::lround(spb);
    const int k_steps = static_cast<int>((64 + S0 - 1) / S0);
    {
        // exact in 64 bits: at most 1e7 x 32 x (1 + 128 x 64), about 2.6e12
        long long work = static_cast<long long>(row_size) * k_steps * (1 + static_cast<long long>(n_edge) * aggressors);
        if (work > kMaxWork) {
            char b[400];
            std::snprintf(b, sizeof b, "AMI_Init: %ld rows of %ld samples (%ld a bit, %d internal steps a sample) with "
                          "%d aggressor edge offsets: work %lld, beyond the bound %lld (row_size x steps x (1 + "
                          "agg_edges x aggressors)); shorten the impulse or lower agg_edges",
                          aggressors + 1, row_size, S0, k_steps, n_edge, work, kMaxWork);
            set_msg(msg, g_msg, b);
            return 0;
        }
    }
    sized = true;   // from here a refusal zeroes the matrix (the one a successful call equalises in place)
    for (long i = 0; i < row_size * (aggressors + 1); ++i) {
        if (!std::isfinite(imp[i])) { set_msg(msg, g_msg, "AMI_Init: the impulse matrix holds a non-finite number at " + std::to_string(i)); return 0; }
        if (std::fabs(imp[i]) * sample_interval > kMaxStepV) {
            char b[200];
            std::snprintf(b, sizeof b, "AMI_Init: the impulse matrix holds %g V/s at %ld: %g V in one sample interval, "
                          "beyond %g V (absurd)", imp[i], i, std::fabs(imp[i]) * sample_interval, kMaxStepV);
            set_msg(msg, g_msg, b);
            return 0;
        }
    }
    std::unique_ptr<Model> m(new Model());
    pfile = full_path(pfile);   // named in full in every message (the file read, wherever it was found)
    if (!rx::read_params(pfile, m->p, err)) {
        if (own_file)   // a corner with no shipped file (the shipped ones: tt, ss_hot, ss_cold, ff_cold) lands here
            err = "corner '" + (kv.count("corner") ? kv["corner"] : std::string("tt")) +
                  "' with params_file empty reads the corner's own file beside the library: " + err;
        set_msg(msg, g_msg, "AMI_Init: " + err);
        return 0;
    }
    if (!corner_name_ok(m->p.corner)) {
        set_msg(msg, g_msg, "AMI_Init: " + pfile + ": key 'corner': '" + m->p.corner +
                                "' is not a corner name (1 to 64 letters, digits and '_')");
        return 0;
    }
    if (kv.count("corner") && kv["corner"] != m->p.corner) {
        set_msg(msg, g_msg, "AMI_Init: corner '" + kv["corner"] + "' asked, but " + pfile + " is corner '" + m->p.corner +
                                "' (the corner's own file is ilinkctlerx_" + kv["corner"] + ".params)");
        return 0;
    }
    if (std::fabs(bit_time - m->p.ui_s) > 1e-3 * m->p.ui_s) {
        set_msg(msg, g_msg, "AMI_Init: bit time " + ps(bit_time) + " is not the model's UI " + ps(m->p.ui_s));
        return 0;
    }
    int c1 = m->c.ctle1(), c2 = m->c.ctle2();
    // A code of -1 (the .ami's default) is the parameter file's trained code: its header's "# trained codes" line
    // (scripts/ami_params.py writes it from the run's training); a file without that line refuses -1.
    std::map<std::string, int> trained;
    bool have_trained = trained_codes(m->p.header, trained);
    struct CodeArg { const char* name; int hi; int* v; };
    CodeArg codes[] = {{"ctle1_code", 63, &c1}, {"ctle2_code", 63, &c2}, {"os_code", 127, &m->c.os},
                       {"trime_code", 127, &m->c.trime}, {"trimo_code", 127, &m->c.trimo}, {"tap_code", 63, &m->c.tap}};
    for (auto& a : codes) {
        int v = *a.v;
        if (!get_int(kv, a.name, -1, a.hi, v, err)) { set_msg(msg, g_msg, "AMI_Init: " + err); return 0; }
        if (v == -1) {
            if (!have_trained || !trained.count(a.name)) {
                set_msg(msg, g_msg, std::string("AMI_Init: ") + a.name + " = -1 (the trained code) but " + pfile +
                                        " names no trained " + a.name + " (no \"# trained codes\" header line): give the code");
                return 0;
            }
            v = trained[a.name];
            if (v < 0 || v > a.hi) {
                set_msg(msg, g_msg, std::string("AMI_Init: ") + pfile + "'s trained " + a.name + " " + std::to_string(v) +
                                        " is outside 0.." + std::to_string(a.hi));
                return 0;
            }
        }
        *a.v = v;
    }
    m->c.c1rs = c1 % 8; m->c.c1cs = c1 / 8; m->c.c2rs = c2 % 8; m->c.c2cs = c2 / 8;
    if (kv.count("dfe_mode")) {
        if (kv["dfe_mode"] == "off") m->dfe = false;
        else if (kv["dfe_mode"] != "fixed") { set_msg(msg, g_msg, std::string("AMI_Init: ") + kFromString + "dfe_mode '" + kv["dfe_mode"] + "' is not fixed or off"); return 0; }
    }

    Model& M = *m;
    M.ui = bit_time;
    M.dt = sample_interval;
    M.k = k_steps;
    const rx::Params& p = M.p;
    M.h1 = M.dfe ? p.tap_v[M.c.tap] : 0.0;
    M.shift = p.sum_k * (p.os_v[M.c.os] + p.off_buf_v);
    // each slicer's threshold: its own trim transfer (trimo_v for the odd one, as the time-domain model and
    // rx_stateye) and its measured offset (off_even_v, off_odd_v)
    M.thr[0] = p.trim_v[M.c.trime] - p.sum_k * p.off_even_v;
    M.thr[1] = p.trimo_v[M.c.trimo] - p.sum_k * p.off_odd_v;
    M.tau_fb = (p.dfe_loop_s - p.slicer_ckq_s) / std::log(10.0);
    if (!(M.tau_fb > 1e-15)) M.tau_fb = 1e-15;

    // Statistical eye from the rows at the internal step (pulse = the integral of the impulse over one UI).
    rx::EyeInput in;
    in.ui = bit_time;
    in.dt = sample_interval / M.k;
    long S = S0 * M.k;
    bool finite = true;
    // Internal sample m of a row is at t = (m + 1 - k) h: the host's sample i (t = i dt) is m = i k + k - 1.
    auto pulse_of = [&](const double* row) {
        std::vector<double> fine(static_cast<size_t>(row_size) * M.k);
        rx::Chain ch;
        ch.set(p, M.c, in.dt);
        ch.os_in = 0;
        double xp = 0;
        for (long i = 0; i < row_size; ++i) {
            for (int s = 1; s <= M.k; ++s) fine[i * M.k + s - 1] = ch.step(xp + (row[i] - xp) * s / M.k);
            xp = row[i];
        }
        std::vector<double> pulse(fine.size());
        double acc = 0;
        for (size_t i = 0; i < fine.size(); ++i) {
            acc += fine[i] * in.dt;
            if (i >= static_cast<size_t>(S)) acc -= fine[i - S] * in.dt;
            pulse[i] = acc;
            finite = finite && std::isfinite(acc);
        }
        return pulse;
    };
    in.h_v = pulse_of(imp);
    for (long a = 1; a <= aggressors; ++a) in.h_agg.push_back(pulse_of(imp + a * row_size));
    if (!finite) { set_msg(msg, g_msg, "AMI_Init: the impulse matrix gives a non-finite pulse response"); return 0; }
    size_t kmax = 0;
    for (size_t i = 1; i < in.h_v.size(); ++i)
        if (in.h_v[i] > in.h_v[kmax]) kmax = i;
    in.t_cursor = static_cast<double>(kmax) * in.dt;   // on the internal grid (origin (1 - k) h)
    double t_peak = (static_cast<double>(kmax) + 1 - M.k) * in.dt;
    if (kmax > 0 && kmax + 1 < in.h_v.size()) {       // parabolic refinement between the internal steps
        double den = in.h_v[kmax - 1] - 2 * in.h_v[kmax] + in.h_v[kmax + 1];
        if (den < 0) t_peak += in.dt * 0.5 * (in.h_v[kmax - 1] - in.h_v[kmax + 1]) / den;
    }
    in.h1 = M.h1;
    in.fb_resid = std::exp(-std::max(0.0, bit_time - p.slicer_ckq_s) / M.tau_fb);
    in.noise_rms = std::hypot(p.sum_k * p.noise_in_v_rms, p.slicer_noise_v_rms);   // the summer's and the slicer's own
    in.jitter_rms = p.jitter_rms_s;
    in.sens = p.slicer_sens_v;
    in.thr[0] = M.thr[0] - M.shift;
    in.thr[1] = M.thr[1] - M.shift;
    // the aggressor rows' edge offset swept over one UI in agg_edges steps (the model bench's 64 by default;
    // 1: the host's alignment alone); the bit phase is not swept (the bits are independent: it moves no eye)
    in.n_edge = aggressors > 0 ? n_edge : 1;
    in.n_bitphase = 1;
    rx::EyeResult r = rx::stat_eye(in);
    if (!std::isfinite(r.height_v) || !std::isfinite(r.height_pd_v) || !std::isfinite(r.margin_ui) ||
        !std::isfinite(r.t_sample) || !std::isfinite(t_peak)) {
        set_msg(msg, g_msg, "AMI_Init: the statistical eye of this impulse matrix is not finite");
        return 0;
    }
    // GetWave samples at the statistical eye's sampling phase (the centre of the opening common to both paths,
    // as rx_stateye and the lane's clocks: one phase for the model and the lane), on the host's time axis; the
    // main cursor's phase (t_peak) is given beside it.
    double t_sample = r.t_sample + (1.0 - M.k) * in.dt;
    M.phi = std::fmod(std::max(t_sample, 0.0), bit_time);
    for (long a = 0; a <= aggressors; ++a) run_row(M, imp + a * row_size, row_size);
    // The DFE's tap as an ideal decision in the returned victim row, for a host that works from Init alone (a
    // statistical eye: it has no decisions to feed back). The previous bit's decision takes h1 (1 - r) off the summer
    // at the next instant and h1 r at the third (r: the feedback not yet settled, as in the statistical eye): an
    // impulse of area -h1 (1 - r) at t_sample + UI/2 lowers the host's pulse response (the impulse's integral over
    // one UI) by that over [t_sample + UI/2, t_sample + 3 UI/2], the first post-cursor's UI, and one of -h1 r two UI
    // later. The aggressor rows carry none (the DFE cancels the victim's own ISI). GetWave applies the DFE itself,
    // from its decisions, on the waveform: it does not use this row.
    if (M.dfe && M.h1 != 0) {
        const double t_fb[2] = {t_sample + 0.5 * bit_time, t_sample + 2.5 * bit_time};
        const double area[2] = {M.h1 * (1 - in.fb_resid), M.h1 * in.fb_resid};
        for (int q = 0; q < 2; ++q) {
            long i = std::lround(t_fb[q] / sample_interval);
            if (i >= 0 && i < row_size) imp[i] -= area[q] / sample_interval;
        }
    }

    M.chain.set(p, M.c, M.dt / M.k);
    M.chain.os_in = 0;
    std::ostringstream o;
    o << "(" << kRoot << " (eye_height_1e12_mv " << r.height_least_v * 1e3
      << ")(eye_height_agg_edge_offset_ps " << r.height_least_agg_edge_offset_s * 1e12
      << ")(eye_height_margin_alignment_1e12_mv " << r.height_v * 1e3 << ")(eye_height_pd_mv " << r.height_pd_v * 1e3
      << ")(margin_1e12_ui " << r.margin_ui << ")(sample_phase_ps " << t_sample * 1e12
      << ")(cursor_phase_ps " << t_peak * 1e12
      << ")(h1_mv " << M.h1 * 1e3 << ")(noise_v_rms " << p.noise_in_v_rms << ")(slicer_noise_v_rms " << p.slicer_noise_v_rms
      << ")(jitter_s_rms " << p.jitter_rms_s
      << ")(aggressors " << aggressors << ")(agg_edges " << in.n_edge
      << ")(agg_edge_offset_ps " << r.agg_edge_offset_s * 1e12 << "))";
    M.out = o.str();
    if (params_out) *params_out = const_cast<char*>(M.out.c_str());
    std::string from, run, commit;   // the file's run: its header's first `# run:` and `# commit:` lines
    for (const auto& h : p.header) {
        if (run.empty() && h.rfind("# run:", 0) == 0) run = "; " + h.substr(2);
        if (commit.empty() && h.rfind("# commit:", 0) == 0) commit = "; " + h.substr(2);
    }
    from = run + commit;
    set_msg(msg, M.msg, "ilinkctlerx_rx: " + pfile + " (corner " + p.corner + from + "), ctle1 " + std::to_string(c1) +
                            ", ctle2 " + std::to_string(c2) + ", dfe " + (M.dfe ? "fixed" : "off") + ", tap " +
                            std::to_string(M.c.tap) + ", os " + std::to_string(M.c.os) + ", trims " +
                            std::to_string(M.c.trime) + "/" + std::to_string(M.c.trimo) + ", " +
                            std::to_string(aggressors) + " aggressor row(s) equalised and in the eye (" +
                            std::to_string(in.n_edge) + " edge offsets)");
    *handle = m.release();
    return 1;
}

long getwave_impl(double* wave, long n, double* clock_times, char** params_out, void* handle) {
    const long n_ok = wave && n > 0 && n <= kMaxWave ? n : 0;   // a buffer that may be zeroed on a failure
    if (!handle) {
        fail_loudly("AMI_GetWave: no model memory (AMI_Init failed or was not called)", wave, n_ok, params_out);
        if (clock_times) clock_times[0] = -1.0;
        return 0;
    }
    Model& M = *static_cast<Model*>(handle);
    auto fail = [&](const std::string& why) {
        fail_loudly(why, wave, n_ok, params_out);
        if (clock_times) clock_times[0] = -1.0;
        return 0L;
    };
    if (!wave || n < 0) return fail("AMI_GetWave: no waveform");
    if (n > kMaxWave) return fail("AMI_GetWave: wave_size " + std::to_string(n) + " is absurd (more than 1e8 samples)");
    for (long i = 0; i < n; ++i)
        if (!std::isfinite(wave[i]) || std::fabs(wave[i]) > kMaxStepV)
            return fail("AMI_GetWave: sample " + std::to_string(i) + " is not a finite voltage within 1 kV");
    const rx::Params& p = M.p;
    const double h = M.dt / M.k;
    // a path's slicer input less its threshold, at the summer's linear output yv and time t
    auto slicer_in = [&M](int path, double yv, double t) {
        return yv + M.shift - M.h1 * fb_value(M, 1 - path, t) - M.thr[path];
    };
    long nclk = 0;
    // At most one instant a UI: ceil(n dt / UI) of them, then the -1 (wave_size / samples per bit + 1 entries).
    long max_clk = static_cast<long>(std::ceil(n * M.dt / M.ui - 1e-9));
    for (long i = 0; i < n; ++i) {
        double x = wave[i];
        double y = 0;
        for (int s = 1; s <= M.k; ++s) {
            double t = static_cast<double>(M.n_in * M.k - M.k + s) * h;   // wave[i] is at t = i dt; steps in between
            y = M.chain.step(M.x_prev + (x - M.x_prev) * s / M.k);
            // Sampling instants in (t - h, t]: slice the summer of that instant.
            for (;;) {
                double tj = (M.next_j + M.phi / M.ui) * M.ui;
                if (tj > t) break;
                double f = (tj - (t - h)) / h;
                double ym = M.y_prev + (y - M.y_prev) * f;
                int path = static_cast<int>(M.next_j & 1);
                double v = slicer_in(path, ym, tj);
                double ckq = p.slicer_ckq_s;
                if (std::fabs(v) < p.slicer_sens_v && p.slicer_sens_v > 0)
                    ckq += p.slicer_tau_s * std::log(p.slicer_sens_v / std::max(std::fabs(v), 1e-12));
                ckq = std::min(ckq, 2 * M.ui);
                fb_event(M, path, tj + ckq, v > 0 ? 1.0 : -1.0);
                // a clock time is t_j - UI/2; the first instant's is negative when phi < UI/2, and a host reads a
                // negative entry as the end mark's kin: it is left out (that instant is still sliced)
                if (clock_times && nclk < max_clk && tj - M.ui / 2 >= 0) clock_times[nclk++] = tj - M.ui / 2;
                ++M.next_j;
            }
            M.y_prev = y;
        }
        M.x_prev = x;
        double t = static_cast<double>(M.n_in) * M.dt;
        ++M.n_in;
        // One continuous waveform: the input of the slicer whose instant is nearest, less its threshold, and across
        // the clocks' crossing (the middle half of the UI between two instants) the two summers' blended linearly, so
        // that the host sees no step where the sampling moves from one summer to the other (the summers differ by
        // their feedback and thresholds: up to 2 h1); within UI/4 of an instant it is that instant's summer alone.
        double u = (t - M.phi) / M.ui;
        long j0 = static_cast<long>(std::floor(u));
        double a = std::min(1.0, std::max(0.0, 2.0 * (u - j0) - 0.5));   // 0 up to UI/4 after t_j0, 1 from 3 UI/4
        int pa = static_cast<int>(((j0 % 2) + 2) % 2), pb = 1 - pa;
        double va = slicer_in(pa, y, t), vb = slicer_in(pb, y, t);
        wave[i] = a <= 0 ? va : (a >= 1 ? vb : (1 - a) * va + a * vb);
    }
    if (clock_times) clock_times[nclk] = -1.0;
    // GetWave's output parameters: the root alone. PyBERT 11.2's GetWave mode reads every entry a GetWave returns as
    // one of its own adaptive figures and stops on any other (h1_mv did); the model's figures, h1_mv among them, stay
    // in AMI_Init's output, where both hosts show them. A string of its own, so that Init's stays valid.
    M.gw_out = "(" + std::string(kRoot) + ")";
    if (params_out) *params_out = const_cast<char*>(M.gw_out.c_str());
    return 1;
}

}  // namespace

extern "C" {

__attribute__((visibility("default")))
long AMI_Init(double* impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg) {
    long rc = 0;
    bool sized = false;   // the sizes passed every bound: the matrix may be zeroed
    g_msg.clear();
    try {
        rc = init_impl(impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in,
                       AMI_parameters_out, AMI_memory_handle, msg, sized);
    } catch (const std::exception& e) {
        set_msg(msg, g_msg, std::string("AMI_Init: ") + e.what());
    } catch (...) {
        set_msg(msg, g_msg, "AMI_Init: internal error");
    }
    if (rc == 1) return 1;
    if (AMI_memory_handle) *AMI_memory_handle = nullptr;
    fail_loudly(g_msg.empty() ? "AMI_Init failed" : g_msg, impulse_matrix,
                sized && impulse_matrix ? row_size * (aggressors + 1) : 0, AMI_parameters_out);
    return 0;
}

__attribute__((visibility("default")))
long AMI_GetWave(double* wave, long wave_size, double* clock_times, char** AMI_parameters_out, void* AMI_memory) {
    try {
        return getwave_impl(wave, wave_size, clock_times, AMI_parameters_out, AMI_memory);
    } catch (...) {
        fail_loudly("AMI_GetWave: internal error", wave, wave && wave_size > 0 && wave_size <= kMaxWave ? wave_size : 0,
                    AMI_parameters_out);
        if (clock_times) clock_times[0] = -1.0;
        return 0;
    }
}

__attribute__((visibility("default")))
long AMI_Close(void* AMI_memory) {
    if (!AMI_memory) return 0;
    delete static_cast<Model*>(AMI_memory);
    return 1;
}

}  // extern "C"
