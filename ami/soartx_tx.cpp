#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstddef>
#include <cstdlib>
#include <deque>
#include <exception>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char ROOT_NAME[] = "soartx_tx";
const int TABLE_COLUMNS = 10;          // time_ps, then pre/main/post at typ, min and max
const int MAX_DEPTH = 32;              // nesting of the parameter string
const double MAX_SAMPLES_PER_UI = 1048576.0;

class ParameterError : public std::runtime_error {
    using std::runtime_error::runtime_error;
};

// S-EXPRESSION READER

struct Node {
    bool is_list = false;
    std::string atom;
    std::vector<Node> items;
};

class Reader {
public:
    explicit Reader(const std::string &text) : text_(text) {}

    Node document() {
        skip_space();
        if (position_ >= text_.size() || text_[position_] != '(')
            throw ParameterError("the parameter string does not start with '('");
        Node root = list(1);
        skip_space();
        if (position_ != text_.size())
            throw ParameterError("text after the closing ')' at offset " + std::to_string(position_));
        return root;
    }

private:
    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    // The depth limit keeps a hostile string from overflowing the stack, here and in ~Node
    Node list(int depth) {
        if (depth > MAX_DEPTH)
            throw ParameterError("the parameter string nests lists deeper than " + std::to_string(MAX_DEPTH) +
                                 " levels at offset " + std::to_string(position_));
        Node node;
        node.is_list = true;
        ++position_;
        for (;;) {
            skip_space();
            if (position_ >= text_.size())
                throw ParameterError("the parameter string ends inside a list");
            char c = text_[position_];
            if (c == ')') {
                ++position_;
                return node;
            }
            node.items.push_back(c == '(' ? list(depth + 1) : atom());
        }
    }

    Node atom() {
        Node node;
        if (text_[position_] == '"') {
            std::size_t end = text_.find('"', position_ + 1);
            if (end == std::string::npos)
                throw ParameterError("unterminated string at offset " + std::to_string(position_));
            node.atom = text_.substr(position_ + 1, end - position_ - 1);
            position_ = end + 1;
            return node;
        }
        std::size_t start = position_;
        while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])) &&
               text_[position_] != '(' && text_[position_] != ')')
            ++position_;
        node.atom = text_.substr(start, position_ - start);
        return node;
    }

    const std::string &text_;
    std::size_t position_ = 0;
};

double to_double(const std::string &name, const std::string &text) {
    errno = 0;
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw ParameterError(name + " value '" + text + "' is not a number");
    return value;
}

long to_integer(const std::string &name, const std::string &text) {
    errno = 0;
    char *end = nullptr;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || *end != '\0' || errno == ERANGE)
        throw ParameterError(name + " value '" + text + "' is not an integer");
    return value;
}

// tx_taps is pre/main/post in units, spelt exactly as in the .ami list, for example 1/21/10
void to_taps(const std::string &text, long &pre, long &main, long &post) {
    long *fields[3] = {&pre, &main, &post};
    std::size_t start = 0;
    for (int k = 0; k < 3; ++k) {
        std::size_t end = k < 2 ? text.find('/', start) : text.size();
        std::string field = end == std::string::npos ? "" : text.substr(start, end - start);
        bool listed = !field.empty() && field.size() <= 2 && !(field.size() == 2 && field[0] == '0');
        for (char c : field)
            listed = listed && c >= '0' && c <= '9';
        if (!listed)
            throw ParameterError("tx_taps value '" + text + "' is not pre/main/post in units as the list spells "
                                 "them (no sign, space or leading zero), for example 1/21/10");
        *fields[k] = std::strtol(field.c_str(), nullptr, 10);
        start = end + 1;
    }
}

// PARAMETERS

struct Parameters {
    long pre = 0, main = 0, post = 0;
    std::vector<double> unit_step;
    double unit_reference = 0.0;
    long corner_column = 0;
    double ui_diff_ps = 0.0;
};

Parameters read_parameters(const char *text) {
    if (text == nullptr)
        throw ParameterError("no parameter string was given");
    std::string source(text);
    Node root = Reader(source).document();
    if (root.items.empty() || root.items[0].is_list || root.items[0].atom != ROOT_NAME)
        throw ParameterError(std::string("the parameter string's root is not ") + ROOT_NAME);

    std::map<std::string, std::vector<std::string>> values;
    for (std::size_t i = 1; i < root.items.size(); ++i) {
        const Node &entry = root.items[i];
        if (!entry.is_list || entry.items.empty() || entry.items[0].is_list)
            throw ParameterError("parameter " + std::to_string(i) + " is not a (name value ...) list");
        std::vector<std::string> atoms;
        for (std::size_t k = 1; k < entry.items.size(); ++k) {
            if (entry.items[k].is_list)
                throw ParameterError("parameter " + entry.items[0].atom + " holds a nested list");
            atoms.push_back(entry.items[k].atom);
        }
        if (!values.emplace(entry.items[0].atom, atoms).second)
            throw ParameterError("parameter " + entry.items[0].atom + " is given twice");
    }

    auto single = [&](const std::string &name) -> const std::string & {
        auto found = values.find(name);
        if (found == values.end())
            throw ParameterError("parameter " + name + " is missing");
        if (found->second.size() != 1)
            throw ParameterError("parameter " + name + " must hold one value, not " +
                                 std::to_string(found->second.size()));
        return found->second[0];
    };

    Parameters result;
    to_taps(single("tx_taps"), result.pre, result.main, result.post);
    result.unit_reference = to_double("unit_reference", single("unit_reference"));
    result.corner_column = to_integer("corner_column", single("corner_column"));
    result.ui_diff_ps = to_double("ui_diff", single("ui_diff"));

    auto table = values.find("unit_step");
    if (table == values.end())
        throw ParameterError("parameter unit_step is missing");
    for (const std::string &text_value : table->second)
        result.unit_step.push_back(to_double("unit_step", text_value));
    return result;
}

bool legal_taps(long pre, long main, long post) {
    if (pre == 0 && main == 31 && post == 0)
        return true;
    return pre >= 0 && pre <= 3 && post >= 0 && post <= 15 && main == 32 - pre - post && main <= 31;
}

std::string number(double value) {
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

// TAPS FROM THE UNIT STEPS

struct Tap {
    double weight = 0.0;
    double delay_s = 0.0;   // sent bit's slot start to this tap's output, for the whole tap
};

struct TapLevel {
    double level = 0.0;
    double crossing_ps = 0.0;
};

// The record starts at rest, so the step is 0 before its first row
double step_at(const std::vector<double> &time_ps, const std::vector<double> &step, double t) {
    if (t < time_ps.front())
        return 0.0;
    if (t >= time_ps.back())
        return step.back();
    std::size_t high = static_cast<std::size_t>(std::upper_bound(time_ps.begin(), time_ps.end(), t) - time_ps.begin());
    std::size_t low = high - 1;
    double fraction = (t - time_ps[low]) / (time_ps[high] - time_ps[low]);
    return step[low] + fraction * (step[high] - step[low]);
}

// A tap's level is the peak of its unit pulse u(t) - u(t - UI), its share of the cursor. The step's late
// level is not used, because it adds up the slow tail of every lone-bit pulse in the record, which a weight
// on the settled analog edge would spread over the whole pulse.
TapLevel tap_level(const std::vector<double> &time_ps, const std::vector<double> &step, double ui_ps,
                   const std::string &name) {
    TapLevel result;
    for (std::size_t i = 0; i < step.size(); ++i) {
        double pulse = step[i] - step_at(time_ps, step, time_ps[i] - ui_ps);
        if (std::fabs(pulse) > std::fabs(result.level))
            result.level = pulse;
    }
    if (!(std::fabs(result.level) > 0.0))
        throw ParameterError("unit_step of " + name + " has no pulse, so its level and delay are undefined");

    for (std::size_t i = 0; i < step.size(); ++i) {
        double fraction = step[i] / result.level;
        if (fraction >= 0.5) {
            if (i == 0) {
                result.crossing_ps = time_ps[0];
            } else {
                double before = step[i - 1] / result.level;
                result.crossing_ps = time_ps[i - 1] + (0.5 - before) / (fraction - before) * (time_ps[i] - time_ps[i - 1]);
            }
            return result;
        }
    }
    throw ParameterError("unit_step of " + name + " never crosses half its level");
}

std::vector<Tap> taps_from(const Parameters &parameters, double bit_time) {
    const std::vector<double> &table = parameters.unit_step;
    if (table.empty() || table.size() % TABLE_COLUMNS != 0)
        throw ParameterError("unit_step holds " + std::to_string(table.size()) + " values, not a multiple of " +
                             std::to_string(TABLE_COLUMNS));
    std::size_t rows = table.size() / TABLE_COLUMNS;
    if (rows < 2)
        throw ParameterError("unit_step needs at least two rows");
    if (parameters.corner_column < 0 || parameters.corner_column > 2)
        throw ParameterError("corner_column " + std::to_string(parameters.corner_column) + " is not 0, 1 or 2");
    if (!(parameters.unit_reference > 0.0))
        throw ParameterError("unit_reference must be positive");

    std::vector<double> time_ps(rows);
    for (std::size_t r = 0; r < rows; ++r) {
        time_ps[r] = table[r * TABLE_COLUMNS];
        if (r > 0 && !(time_ps[r] > time_ps[r - 1]))
            throw ParameterError("unit_step time_ps does not rise at row " + std::to_string(r + 1));
    }
    double ui_ps = bit_time * 1e12;
    if (time_ps.back() - time_ps.front() < ui_ps)
        throw ParameterError("unit_step spans less than one unit interval");

    static const char *names[3] = {"pre", "main", "post"};
    const long counts[3] = {parameters.pre, parameters.main, parameters.post};
    TapLevel levels[3];
    for (int tap = 0; tap < 3; ++tap) {
        std::vector<double> column(rows);
        std::size_t index = 1 + 3 * static_cast<std::size_t>(parameters.corner_column) + tap;
        for (std::size_t r = 0; r < rows; ++r)
            column[r] = table[r * TABLE_COLUMNS + index];
        levels[tap] = tap_level(time_ps, column, ui_ps, names[tap]);
    }

    // The output is held back one UI, so the pre tap is causal
    std::vector<Tap> taps(3);
    for (int tap = 0; tap < 3; ++tap) {
        taps[tap].weight = counts[tap] * levels[tap].level / parameters.unit_reference;
        if (!std::isfinite(taps[tap].weight))
            throw ParameterError("the weight of " + std::string(names[tap]) + " is not finite (" +
                                 std::to_string(counts[tap]) + " units of level " + number(levels[tap].level) +
                                 " over unit_reference " + number(parameters.unit_reference) + ")");
        double own_delay = (levels[tap].crossing_ps - levels[1].crossing_ps) * 1e-12;
        if (!(std::fabs(own_delay) < bit_time))
            throw ParameterError("unit_step of " + std::string(names[tap]) + " crosses half its level " +
                                 std::to_string(own_delay * 1e12) + " ps from main's, one unit interval or more");
        taps[tap].delay_s = tap * bit_time + own_delay;
    }
    return taps;
}

// MODEL STATE

struct Model {
    bool ready = false;
    std::string message;
    std::string parameters_out;
    std::string wave_message;
    std::vector<Tap> taps;
    double sample_interval = 0.0;
    double bit_time = 0.0;
    double ui_diff_s = 0.0;

    std::deque<double> input;   // stimulus from sample first_kept on
    long long first_kept = 0;
    long long next_sample = 0;  // global index of the next output sample
};

// Linear interpolation over a sampled row, zero outside it
double sample_row(const double *row, long size, double index) {
    double floor_index = std::floor(index);
    long low = static_cast<long>(floor_index);
    double fraction = index - floor_index;
    double a = (low >= 0 && low < size) ? row[low] : 0.0;
    double b = (low + 1 >= 0 && low + 1 < size) ? row[low + 1] : 0.0;
    return a + fraction * (b - a);
}

// Stimulus at a global fractional index. It is zero before the first sample. Past the last sample it is held,
// because a tap that leads main, or a shortened slot, looks a fraction of a sample ahead. An edge that falls
// within that fraction of the end of a call is therefore smeared by up to one sample.
double stimulus(const Model &model, double index) {
    double floor_index = std::floor(index);
    long long low = static_cast<long long>(floor_index);
    double fraction = index - floor_index;
    long long last = model.first_kept + static_cast<long long>(model.input.size()) - 1;
    auto at = [&](long long k) -> double {
        if (k < 0)
            return 0.0;
        if (k > last)
            k = last;
        if (k < model.first_kept)
            return 0.0;
        return model.input[static_cast<std::size_t>(k - model.first_kept)];
    };
    double a = at(low);
    double b = at(low + 1);
    return a + fraction * (b - a);
}

// Nominal time of the FIR output at physical time t. The first input sample starts physical slot 0, which
// leaves the FIR as output slot 1. Even physical slots last UI + ui_diff / 2 and odd ones UI - ui_diff / 2.
double nominal_time(const Model &model, double t) {
    double ui = model.bit_time;
    double half = model.ui_diff_s / 2;
    long long pair = static_cast<long long>(std::floor((t - ui) / (2 * ui)));
    double pair_start = ui + 2 * ui * pair;
    double local = t - pair_start;
    double even_length = ui + half;
    if (local < even_length)
        return pair_start + local * ui / even_length;
    return pair_start + ui + (local - even_length) * ui / (ui - half);
}

std::string format_parameters_out(const std::vector<Tap> &taps, double bit_time) {
    std::ostringstream text;
    text.precision(9);
    text << "(" << ROOT_NAME << " (w_pre " << taps[0].weight << ")(w_main " << taps[1].weight << ")(w_post "
         << taps[2].weight << ")(delay_pre_ps " << taps[0].delay_s * 1e12 << ")(delay_post_ps "
         << (taps[2].delay_s - 2 * bit_time) * 1e12 << "))";
    return text.str();
}

}  // namespace

// AMI ENTRY POINTS

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    (void)aggressors;

    // Without a handle the caller could never close the model, so nothing is allocated
    static char no_handle[] = "AMI_memory_handle is a null pointer, so no model was made";
    static char no_memory[] = "AMI_Init could not allocate its model";
    static char empty[] = "";
    auto refuse_early = [&](char *text) -> long {
        if (AMI_parameters_out)
            *AMI_parameters_out = empty;
        if (msg)
            *msg = text;
        return 0;
    };
    if (AMI_memory_handle == nullptr)
        return refuse_early(no_handle);
    Model *model = nullptr;
    try {
        model = new Model();
    } catch (...) {
        return refuse_early(no_memory);
    }
    *AMI_memory_handle = model;

    try {
        // TIME STEP
        // Every sample index below is cast to an integer, so the steps must keep it in range
        if (impulse_matrix == nullptr || row_size <= 0)
            throw ParameterError("no impulse response was given");
        if (!std::isfinite(bit_time) || !(bit_time > 0.0))
            throw ParameterError("bit_time must be positive and finite");
        if (!std::isfinite(sample_interval) || !(sample_interval > 0.0) || sample_interval > bit_time)
            throw ParameterError("sample_interval must be positive, finite and no larger than bit_time");
        if (bit_time / sample_interval > MAX_SAMPLES_PER_UI)
            throw ParameterError("sample_interval must be at least bit_time / 1048576");
        if (!std::isfinite(static_cast<double>(row_size) * sample_interval))
            throw ParameterError("row_size x sample_interval is not finite");
        for (long n = 0; n < row_size; ++n) {
            if (!std::isfinite(impulse_matrix[n]))
                throw ParameterError("impulse sample " + std::to_string(n) + " is not finite");
        }

        // TAPS
        Parameters parameters = read_parameters(AMI_parameters_in);
        if (!legal_taps(parameters.pre, parameters.main, parameters.post)) {
            std::ostringstream text;
            text << "taps " << parameters.pre << "/" << parameters.main << "/" << parameters.post
                 << " are not a legal setting: pre 0..3 and post 0..15 with main = 32 - pre - post "
                    "(at most 31), or 0/31/0";
            throw ParameterError(text.str());
        }
        model->taps = taps_from(parameters, bit_time);
        model->sample_interval = sample_interval;
        model->bit_time = bit_time;
        model->ui_diff_s = parameters.ui_diff_ps * 1e-12;
        if (std::fabs(model->ui_diff_s) >= bit_time)
            throw ParameterError("ui_diff must be smaller than one unit interval");

        // INIT IMPULSE
        // Built aside and written back only when every sample is finite, so a refusal leaves the row as given
        std::vector<double> result(static_cast<std::size_t>(row_size));
        long non_finite = 0;
        long first_non_finite = -1;
        for (long n = 0; n < row_size; ++n) {
            double sum = 0.0;
            for (const Tap &tap : model->taps)
                sum += tap.weight * sample_row(impulse_matrix, row_size, n - tap.delay_s / sample_interval);
            result[static_cast<std::size_t>(n)] = sum;
            if (!std::isfinite(sum)) {
                if (non_finite++ == 0)
                    first_non_finite = n;
            }
        }
        if (non_finite > 0)
            throw ParameterError("the impulse after the taps is not finite at sample " +
                                 std::to_string(first_non_finite) + " (" + std::to_string(non_finite) + " of " +
                                 std::to_string(row_size) + " samples, weights " + number(model->taps[0].weight) +
                                 ", " + number(model->taps[1].weight) + ", " + number(model->taps[2].weight) + ")");
        std::copy(result.begin(), result.end(), impulse_matrix);

        // Legal settings with main below pre plus post invert the settled level. They run, with a message.
        model->message.clear();
        if (parameters.main < parameters.pre + parameters.post) {
            std::ostringstream text;
            text << "taps " << parameters.pre << "/" << parameters.main << "/" << parameters.post
                 << " give an inverted low-frequency gain, because main " << parameters.main
                 << " is smaller than pre plus post " << parameters.pre + parameters.post;
            model->message = text.str();
        }
        model->parameters_out = format_parameters_out(model->taps, bit_time);
        model->ready = true;
    } catch (const std::exception &error) {
        model->message = error.what();
    } catch (...) {
        model->message = "unknown failure in AMI_Init";
    }

    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    if (msg)
        *msg = const_cast<char *>(model->message.c_str());
    return model->ready ? 1 : 0;
}

// A refused call returns 0 and its message in AMI_parameters_out, which is GetWave's only string. It leaves
// the wave and the model's stimulus as they were.
long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory) {
    (void)clock_times;
    Model *model = static_cast<Model *>(AMI_memory);
    if (model == nullptr || !model->ready)
        return 0;
    auto refuse = [&](const std::string &text) -> long {
        model->wave_message = std::string("(") + ROOT_NAME + " (message \"" + text + "\"))";
        if (AMI_parameters_out)
            *AMI_parameters_out = const_cast<char *>(model->wave_message.c_str());
        return 0;
    };
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    if (wave_size < 0)
        return refuse("wave_size " + std::to_string(wave_size) + " is negative");
    if (wave_size == 0)
        return 1;
    if (wave == nullptr)
        return refuse("no wave was given");
    for (long n = 0; n < wave_size; ++n) {
        if (!std::isfinite(wave[n]))
            return refuse("wave sample " + std::to_string(n) + " is not finite");
    }

    std::size_t held = model->input.size();
    try {
        for (long n = 0; n < wave_size; ++n)
            model->input.push_back(wave[n]);

        double dt = model->sample_interval;
        std::vector<double> result(static_cast<std::size_t>(wave_size));
        for (long n = 0; n < wave_size; ++n) {
            long long global = model->next_sample + n;
            double position = nominal_time(*model, global * dt) / dt;
            double sum = 0.0;
            for (const Tap &tap : model->taps)
                sum += tap.weight * stimulus(*model, position - tap.delay_s / dt);
            if (!std::isfinite(sum)) {
                model->input.resize(held);
                return refuse("output sample " + std::to_string(n) + " is not finite");
            }
            result[static_cast<std::size_t>(n)] = sum;
        }
        std::copy(result.begin(), result.end(), wave);
        model->next_sample += wave_size;

        // Keep enough stimulus for the longest tap delay and the warp
        double longest = 0.0;
        for (const Tap &tap : model->taps)
            longest = std::fmax(longest, tap.delay_s);
        double reach = (longest + std::fabs(model->ui_diff_s) + model->bit_time) / dt + 4;
        long long keep_from = model->next_sample - static_cast<long long>(std::ceil(reach));
        while (model->first_kept < keep_from && model->input.size() > 2) {
            model->input.pop_front();
            ++model->first_kept;
        }
    } catch (...) {
        model->input.resize(held);
        return refuse("unknown failure in AMI_GetWave");
    }
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}  // extern "C"
