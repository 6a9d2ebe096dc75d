#include <dlfcn.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

namespace {

using InitFunction = long (*)(double *, long, long, double, double, char *, char **, void **, char **);
using WaveFunction = long (*)(double *, long, double *, char **, void *);
using CloseFunction = long (*)(void *);

InitFunction init_call;
WaveFunction wave_call;
CloseFunction close_call;
int failures = 0;

const double DT = 1e-12;
const double UI = 40e-12;

// Unit steps of 10 ps ramps, 256 rows at 2.5 ps, the same three taps at every corner
std::string parameters(const std::string &taps, const std::string &extra = "", const std::string &reference = "49",
                       double main_scale = 1.0) {
    std::ostringstream text;
    text.precision(9);
    text << "(soartx_tx (tx_taps \"" << taps << "\")(unit_step";
    const double levels[3] = {-1.0, 2.0 * main_scale, -0.5};
    const double crossings[3] = {12.0, 10.0, 13.0};
    for (int row = 0; row < 256; ++row) {
        double time_ps = 2.5 * row;
        text << " " << time_ps;
        for (int corner = 0; corner < 3; ++corner) {
            for (int tap = 0; tap < 3; ++tap) {
                double fraction = std::fmin(std::fmax((time_ps - crossings[tap] + 5.0) / 10.0, 0.0), 1.0);
                text << " " << levels[tap] * fraction;
            }
        }
    }
    text << ")(unit_reference " << reference << ")(corner_column 0)(ui_diff -0.472)" << extra << ")";
    return text.str();
}

struct Run {
    long status = 0;
    std::string message;
    void *memory = nullptr;
    std::vector<double> given;
    std::vector<double> impulse;
};

Run init(const std::string &text, std::vector<double> impulse, double sample_interval = DT, double bit_time = UI) {
    Run run;
    run.given = impulse;
    std::vector<char> in(text.begin(), text.end());
    in.push_back('\0');
    char *out = nullptr;
    char *message = nullptr;
    run.status = init_call(impulse.data(), static_cast<long>(impulse.size()), 0, sample_interval, bit_time, in.data(),
                           &out, &run.memory, &message);
    run.message = message ? message : "";
    run.impulse = impulse;
    return run;
}

void expect(bool condition, const std::string &name, const std::string &detail) {
    if (!condition) {
        std::printf("ami driver: %s failed: %s\n", name.c_str(), detail.c_str());
        ++failures;
    }
}

bool all_finite(const std::vector<double> &values) {
    for (double value : values) {
        if (!std::isfinite(value))
            return false;
    }
    return true;
}

// Equal sample for sample, a NaN matching a NaN
bool same(const std::vector<double> &a, const std::vector<double> &b) {
    return a.size() == b.size() && std::equal(a.begin(), a.end(), b.begin(), [](double x, double y) {
               return x == y || (std::isnan(x) && std::isnan(y));
           });
}

// A refusal leaves the impulse row exactly as it was given
void refused(const std::string &name, const Run &run, const std::string &part) {
    expect(run.status == 0 && run.message.find(part) != std::string::npos, name,
           "status " + std::to_string(run.status) + ", message '" + run.message + "'");
    expect(same(run.impulse, run.given), name, "the impulse row was changed");
    close_call(run.memory);
}

std::vector<double> delta() {
    std::vector<double> impulse(600, 0.0);
    impulse[100] = 1 / DT;
    return impulse;
}

std::vector<double> alternating(std::size_t size, std::size_t from, std::size_t count) {
    std::vector<double> values(size, 0.0);
    const double largest = std::numeric_limits<double>::max();
    for (std::size_t k = from; k < from + count && k < size; ++k)
        values[k] = k % 2 == 0 ? largest : -largest;
    return values;
}

// The .ami list: pre 0..3 and post 0..15 with main = 32 - pre - post at most 31, and 0/31/0
std::vector<std::vector<int>> legal_settings() {
    std::vector<std::vector<int>> settings = {{0, 31, 0}};
    for (int pre = 0; pre <= 3; ++pre) {
        for (int post = 0; post <= 15; ++post) {
            if (32 - pre - post <= 31)
                settings.push_back({pre, 32 - pre - post, post});
        }
    }
    return settings;
}

std::string spelt(const std::vector<int> &taps, int padded = 0) {
    std::string text;
    for (int k = 0; k < 3; ++k) {
        if (k > 0)
            text += "/";
        if ((padded >> k) & 1)
            text += "0";
        text += std::to_string(taps[k]);
    }
    return text;
}

// Every listed setting with one or more of its one-digit fields written with a leading zero
std::vector<std::string> padded_forms() {
    std::vector<std::string> forms;
    for (const auto &taps : legal_settings()) {
        for (int padded = 1; padded < 8; ++padded) {
            bool usable = true;
            for (int k = 0; k < 3; ++k)
                usable = usable && (!((padded >> k) & 1) || taps[k] < 10);
            if (usable)
                forms.push_back(spelt(taps, padded));
        }
    }
    return forms;
}

long get_wave(const Run &run, std::vector<double> &wave, std::string &text) {
    double clocks[64] = {};
    char *out = nullptr;
    long status = wave_call(wave.data(), static_cast<long>(wave.size()), clocks, &out, run.memory);
    text = out ? out : "";
    return status;
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 2) {
        std::printf("usage: ami_driver LIBRARY\n");
        return 2;
    }
    void *library = dlopen(argv[1], RTLD_NOW);
    if (library == nullptr) {
        std::printf("ami driver: cannot load %s: %s\n", argv[1], dlerror());
        return 2;
    }
    init_call = reinterpret_cast<InitFunction>(dlsym(library, "AMI_Init"));
    wave_call = reinterpret_cast<WaveFunction>(dlsym(library, "AMI_GetWave"));
    close_call = reinterpret_cast<CloseFunction>(dlsym(library, "AMI_Close"));
    if (!init_call || !wave_call || !close_call) {
        std::printf("ami driver: %s lacks an AMI entry point\n", argv[1]);
        return 2;
    }

    // GOOD INPUT
    // Init, then GetWave in pieces shorter than a UI
    for (const char *taps : {"1/21/10", "0/31/0", "0/21/11", "1/16/15", "3/16/13"}) {
        Run run = init(parameters(taps), delta());
        expect(run.status == 1 && run.message.empty(), std::string("init ") + taps, run.message);
        expect(all_finite(run.impulse) && run.impulse != run.given, std::string("init impulse ") + taps,
               "not finite or not filtered");
        std::vector<double> wave(37);
        std::string text;
        for (int call = 0; call < 40; ++call) {
            for (std::size_t k = 0; k < wave.size(); ++k)
                wave[k] = ((call * 37 + k) / 40) % 3 == 0 ? 0.5 : -0.5;
            expect(get_wave(run, wave, text) == 1 && all_finite(wave), std::string("getwave ") + taps, text);
        }
        close_call(run.memory);
    }

    // EVERY LISTED SETTING
    const std::vector<std::vector<int>> inverted = {{2, 15, 15}, {3, 15, 14}, {3, 14, 15}};
    auto settings = legal_settings();
    expect(settings.size() == 64, "listed settings", std::to_string(settings.size()) + " settings, not 64");
    for (const auto &taps : settings) {
        Run run = init(parameters(spelt(taps)), delta());
        bool messaged = std::find(inverted.begin(), inverted.end(), taps) != inverted.end();
        expect(run.status == 1 && run.message.empty() != messaged && all_finite(run.impulse), "listed " + spelt(taps),
               "status " + std::to_string(run.status) + ", message '" + run.message + "'");
        close_call(run.memory);
    }

    // INVERTED LOW-FREQUENCY GAIN
    // Legal settings that run, with a message
    for (const auto &taps : inverted) {
        Run run = init(parameters(spelt(taps)), delta());
        std::string said = "taps " + spelt(taps) + " give an inverted low-frequency gain, because main " +
                           std::to_string(taps[1]) + " is smaller than pre plus post " +
                           std::to_string(taps[0] + taps[2]);
        expect(run.status == 1 && run.message == said && all_finite(run.impulse) && run.impulse != run.given,
               "inverted " + spelt(taps), "status " + std::to_string(run.status) + ", message '" + run.message + "'");
        std::vector<double> wave(80);
        for (std::size_t k = 0; k < wave.size(); ++k)
            wave[k] = k < 40 ? 0.5 : -0.5;
        std::string text;
        expect(get_wave(run, wave, text) == 1 && all_finite(wave) && text.find("(w_main ") != std::string::npos,
               "inverted getwave " + spelt(taps), text);
        close_call(run.memory);
    }

    // BAD INPUT
    refused("illegal taps", init(parameters("1/21/11"), delta()), "not a legal setting");
    refused("garbled taps", init(parameters("1/21"), delta()), "is not pre/main/post");
    refused("unbalanced", init("(soartx_tx (tx_taps \"1/21/10\")", delta()), "ends inside a list");
    refused("empty", init("", delta()), "does not start with '('");
    std::string deep = std::string(100000, '(') + std::string(100000, ')');
    refused("deep nesting", init(deep, delta()), "nests lists deeper than 32 levels");
    refused("deep parameter", init(parameters("1/21/10", "(deep " + deep + ")"), delta()), "nests lists deeper");
    const double infinity = std::numeric_limits<double>::infinity();
    refused("infinite step", init(parameters("1/21/10"), delta(), infinity), "sample_interval must be positive");
    refused("tiny step", init(parameters("1/21/10"), delta(), 1e-300), "sample_interval must be at least");
    refused("step above the bit", init(parameters("1/21/10"), delta(), 41e-12), "no larger than bit_time");
    refused("infinite bit", init(parameters("1/21/10"), delta(), DT, infinity), "bit_time must be positive");
    refused("infinite span", init(parameters("1/21/10"), delta(), 1.7e308, 1.7e308), "row_size x sample_interval");
    std::vector<double> impulse = delta();
    impulse[7] = std::nan("");
    refused("not-a-number impulse", init(parameters("1/21/10"), impulse), "impulse sample 7 is not finite");

    // TAP STRINGS OUTSIDE THE LIST
    auto forms = padded_forms();
    expect(forms.size() == 144, "padded forms", std::to_string(forms.size()) + " forms, not 144");
    for (const std::string &form : forms)
        refused("padded " + form, init(parameters(form), delta()), "tx_taps value '" + form + "' is not");
    for (const char *form : {" 1/21/10", "1/21/10 ", "1 /21/10", "1/21/10\n", "\t1/21/10", "+1/21/10", "1/+21/10",
                             "1/21/-0", "-0/31/0", "001/21/10", "1/021/10", "0x1/21/10", "1/2e1/10", "1//21/10",
                             "1/21/10/", "/21/10", "1/21/", "", "\xef\xbc\x91/21/10"})
        refused(std::string("malformed '") + form + "'", init(parameters(form), delta()),
                std::string("tx_taps value '") + form + "' is not");

    // NON-FINITE RESULTS
    // Finite inputs whose products overflow, refused after the FIR or at the weights
    refused("tiny unit_reference", init(parameters("1/21/10", "", "1e-300"), delta()),
            "the impulse after the taps is not finite at sample 102 (3 of 600 samples");
    refused("huge unit step", init(parameters("1/21/10", "", "49", 5e299), delta()),
            "the impulse after the taps is not finite at sample 140 (1 of 600 samples");
    refused("extreme impulse", init(parameters("3/14/15"), alternating(600, 100, 80)),
            "the impulse after the taps is not finite at sample 102 (160 of 600 samples");
    refused("infinite weight", init(parameters("1/21/10", "", "1e-300", 1e10), delta()),
            "the weight of main is not finite");

    // NULL HANDLE POINTER
    // LeakSanitizer at exit catches a model allocated here
    {
        std::string text = parameters("1/21/10");
        std::vector<char> in(text.begin(), text.end());
        in.push_back('\0');
        std::vector<double> row = delta();
        char *out = nullptr;
        char *message = nullptr;
        long status = init_call(row.data(), static_cast<long>(row.size()), 0, DT, UI, in.data(), &out, nullptr,
                                &message);
        std::string said = message ? message : "";
        expect(status == 0 && said.find("AMI_memory_handle is a null pointer") != std::string::npos && out &&
                   std::string(out).empty() && row == delta(),
               "null handle", "status " + std::to_string(status) + ", message '" + said + "'");
        status = init_call(row.data(), static_cast<long>(row.size()), 0, DT, UI, in.data(), nullptr, nullptr,
                           nullptr);
        expect(status == 0, "null handle without strings", "status " + std::to_string(status));
    }

    // GETWAVE REFUSALS
    Run run = init(parameters("1/21/10"), delta());
    double wave[40] = {};
    double clocks[8] = {};
    char *out = nullptr;
    long status = wave_call(wave, -5, clocks, &out, run.memory);
    expect(status == 0 && out && std::string(out).find("wave_size -5 is negative") != std::string::npos,
           "negative size", out ? out : "");
    status = wave_call(nullptr, 40, clocks, &out, run.memory);
    expect(status == 0 && out && std::string(out).find("no wave was given") != std::string::npos, "no wave",
           out ? out : "");
    close_call(run.memory);

    for (double bad : {std::nan(""), infinity, -infinity}) {
        Run session = init(parameters("1/21/10"), delta());
        std::vector<double> samples(40, 0.5);
        samples[3] = bad;
        std::vector<double> sent = samples;
        std::string text;
        status = get_wave(session, samples, text);
        expect(status == 0 && text.find("wave sample 3 is not finite") != std::string::npos,
               "non-finite wave " + std::to_string(bad), text);
        expect(same(samples, sent), "non-finite wave kept " + std::to_string(bad), "the wave was changed");
        close_call(session.memory);
    }
    {
        Run session = init(parameters("3/14/15"), delta());
        std::vector<double> samples = alternating(200, 0, 200);
        std::vector<double> sent = samples;
        std::string text;
        status = get_wave(session, samples, text);
        expect(status == 0 && text.find("output sample") != std::string::npos && samples == sent,
               "extreme wave", text);
        std::vector<double> fine(80, 0.5);
        expect(get_wave(session, fine, text) == 1 && all_finite(fine), "wave after a refusal", text);
        close_call(session.memory);
    }

    std::printf("ami driver: %d failures\n", failures);
    return failures == 0 ? 0 : 1;
}
