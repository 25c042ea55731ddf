#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstddef>
#include <deque>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "athwart_rx_table.h"

namespace {

constexpr int LEAST_SAMPLES_PER_UI = 8;
constexpr int MOST_SAMPLES_PER_UI = 64;
constexpr double BIT_TIME_TOLERANCE = 0.01;
constexpr long WORD_BITS = 128;       // the logic sums a word's votes at once
constexpr long DECIMATION = 32;       // two decimated edges every 32 UI, E0 and E1 in turn
constexpr long SECOND_EDGE = 17;
constexpr long SPARE_CLOCKS = 4;      // of the 8 spare slots that the caller's clock_times holds

std::string failure;                  // message of the last failed Init, which owns no memory handle

// PARAMETER STRING

struct Node {
    std::string atom;
    std::vector<Node> children;
    bool list = false;
};

bool parse_node(const std::string &text, std::size_t &at, Node &node, std::string &error) {
    while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at]))) at++;
    if (at >= text.size()) {
        error = "the parameter string ends early";
        return false;
    }
    if (text[at] == ')') {
        error = "an unexpected ')' in the parameter string";
        return false;
    }
    if (text[at] == '(') {
        node.list = true;
        at++;
        while (true) {
            while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at]))) at++;
            if (at >= text.size()) {
                error = "a '(' in the parameter string is never closed";
                return false;
            }
            if (text[at] == ')') {
                at++;
                return true;
            }
            Node child;
            if (!parse_node(text, at, child, error)) return false;
            node.children.push_back(child);
        }
    }
    if (text[at] == '"') {
        std::size_t end = text.find('"', at + 1);
        if (end == std::string::npos) {
            error = "a quoted value in the parameter string is never closed";
            return false;
        }
        node.atom = text.substr(at, end + 1 - at);
        at = end + 1;
        return true;
    }
    std::size_t start = at;
    while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at])) && text[at] != '(' && text[at] != ')')
        at++;
    node.atom = text.substr(start, at - start);
    return true;
}

bool parse_number(const std::string &word, double &value) {
    if (word.empty()) return false;
    char *end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && std::isfinite(value);
}

// Settings from "(root (name value) ...)", starting from the table's defaults.
bool read_settings(const char *text, std::map<std::string, double> &values, std::string &error) {
    for (const auto &setting : table::settings) values[setting.name] = setting.value;
    std::string input = text ? text : "";
    if (input.find_first_not_of(" \t\r\n") == std::string::npos) return true;

    std::size_t at = 0;
    Node root;
    if (!parse_node(input, at, root, error)) return false;
    if (input.find_first_not_of(" \t\r\n", at) != std::string::npos) {
        error = "the parameter string holds more than one expression";
        return false;
    }
    if (!root.list || root.children.empty() || root.children[0].list) {
        error = "the parameter string must read (root_name (name value) ...)";
        return false;
    }
    for (std::size_t index = 1; index < root.children.size(); index++) {
        const Node &item = root.children[index];
        if (!item.list || item.children.size() != 2 || item.children[0].list || item.children[1].list) {
            error = "every parameter must read (name value)";
            return false;
        }
        const std::string &name = item.children[0].atom;
        const table::Setting *known = nullptr;
        for (const auto &setting : table::settings)
            if (name == setting.name) known = &setting;
        if (!known) {
            error = "unknown parameter " + name;
            return false;
        }
        double value = 0.0;
        if (!parse_number(item.children[1].atom, value)) {
            error = "parameter " + name + " has the value " + item.children[1].atom + ", which is not a number";
            return false;
        }
        if (known->whole && value != std::floor(value)) {
            error = "parameter " + name + " must be a whole number";
            return false;
        }
        if (value < known->low || value > known->high) {
            std::ostringstream text_out;
            text_out << "parameter " << name << " = " << value << " lies outside " << known->low << " to " << known->high;
            error = text_out.str();
            return false;
        }
        values[name] = value;
    }
    return true;
}

// FRONT END

// Step response of the table's taps at time t after a step, delayed by the buffer's output pole delay.
double table_step(const std::vector<double> &sums, double t) {
    double position = (t - table::pole_delay) / table::sample_interval;
    if (position < 0.0) return 0.0;
    std::size_t index = static_cast<std::size_t>(position);
    if (index + 1 >= sums.size()) return sums.back();
    double share = position - index;
    return sums[index] * (1.0 - share) + sums[index + 1] * share;
}

std::vector<double> ctle_taps(double sample_interval) {
    std::vector<double> sums;
    double total = 0.0;
    for (double tap : table::taps) {
        total += tap;
        sums.push_back(total);
    }
    double span = table::sample_interval * sums.size() + std::max(table::pole_delay, 0.0);
    std::size_t count = static_cast<std::size_t>(std::ceil(span / sample_interval));
    std::vector<double> taps(count);
    double before = 0.0;
    for (std::size_t n = 0; n < count; n++) {
        double now = table_step(sums, n * sample_interval);
        taps[n] = now - before;
        before = now;
    }
    return taps;
}

double buffer_curve(double input) {
    const std::size_t count = sizeof(table::buffer_input) / sizeof(table::buffer_input[0]);
    if (input <= table::buffer_input[0]) return table::latch[0];
    if (input >= table::buffer_input[count - 1]) return table::latch[count - 1];
    const double *upper = std::upper_bound(table::buffer_input, table::buffer_input + count, input);
    std::size_t high = upper - table::buffer_input;
    double share = (input - table::buffer_input[high - 1]) / (table::buffer_input[high] - table::buffer_input[high - 1]);
    return table::latch[high - 1] + share * (table::latch[high] - table::latch[high - 1]);
}

// MODEL

struct Receiver {
    double step = 0.0;            // sample interval
    double bit_time = 0.0;
    std::map<std::string, double> values;
    std::vector<double> taps;
    std::string message;
    std::string parameters_out;

    // front end state
    std::vector<double> history;  // last inputs, newest last
    bool started = false;
    double pole_alpha = 0.0;
    double pole_state = 0.0;

    // latch input kept for the clock recovery, sample first_index on
    std::vector<double> latch;
    long long first_index = 0;
    long long received = 0;

    // clock recovery state
    double edge_time = 0.0;       // next edge sample
    double ring_hz = 0.0;         // without the proportional step
    long long ui = 0;             // edge samples taken
    int last_data = -1;           // data sample before the next edge, -1 before the first
    std::deque<int> votes;        // waiting out the detector's latency
    std::size_t latency = 1;
    long word_net = 0;
    long long accumulator = 0;
    long long fine_steps = 0;

    double at(double t) const {
        double position = t / step - first_index;
        long long index = static_cast<long long>(std::floor(position));
        double share = position - index;
        return latch[index] * (1.0 - share) + latch[index + 1] * share;
    }

    bool covered(double t) const { return static_cast<long long>(std::floor(t / step)) + 1 < received; }

    void front_end(double *wave, long size) {
        if (!started) {
            history.assign(taps.size() - 1, wave[0]);
            double settled = 0.0;
            for (double tap : taps) settled += tap * wave[0];
            pole_state = buffer_curve(settled);
            started = true;
        }
        std::vector<double> input(history);
        input.insert(input.end(), wave, wave + size);
        const std::size_t length = taps.size();
        for (long n = 0; n < size; n++) {
            const double *newest = input.data() + n + length - 1;
            double sum = 0.0;
            for (std::size_t k = 0; k < length; k++) sum += taps[k] * newest[-static_cast<long>(k)];
            pole_state = pole_alpha * pole_state + (1.0 - pole_alpha) * buffer_curve(sum);
            wave[n] = pole_state;
        }
        history.assign(input.end() - (length - 1), input.end());
    }

    // Runs the clock recovery over every UI whose data sample the kept latch input holds.
    long recover(double *clock_times, long most) {
        const double late_hz = values["proportional_late_hz"];
        const double early_hz = values["proportional_early_hz"];
        const double fine_hz = values["fine_step_hz"];
        const long long per_code = static_cast<long long>(values["integral_votes"]);
        const double lag = 0.5 - values["quadrature_error_ui"];
        long written = 0;

        while (true) {
            const double period = 1.0 / (2.0 * current_hz(late_hz, early_hz, fine_hz));
            const double data_time = edge_time + lag * period;
            if (!covered(data_time)) break;
            const int edge = at(edge_time) > 0.0;
            const int data = at(data_time) > 0.0;

            // ALEXANDER VOTE
            int vote = 0;
            if (last_data >= 0 && last_data != data) vote = edge == data ? 1 : -1;
            votes.push_back(vote);
            while (votes.size() > latency) votes.pop_front();

            // INTEGRAL PATH
            const long phase = ui % DECIMATION;
            if (phase == 0 || phase == SECOND_EDGE) word_net += vote;
            if ((ui + 1) % WORD_BITS == 0) {
                accumulator += word_net;
                word_net = 0;
                fine_steps = floor_divide(accumulator, per_code);
            }

            if (clock_times && written < most) clock_times[written++] = data_time - bit_time / 2;
            last_data = data;
            edge_time += period;
            ui++;
        }
        return written;
    }

    // The vote taken detector_latency_ui edges ago steps the ring for one UI.
    double current_hz(double late_hz, double early_hz, double fine_hz) const {
        int vote = votes.size() == latency ? votes.front() : 0;
        double proportional = vote > 0 ? late_hz : vote < 0 ? early_hz : 0.0;
        return ring_hz + fine_steps * fine_hz + proportional;
    }

    static long long floor_divide(long long value, long long divisor) {
        long long quotient = value / divisor;
        if ((value % divisor != 0) && ((value < 0) != (divisor < 0))) quotient--;
        return quotient;
    }

    void forget() {
        long long keep = static_cast<long long>(std::floor(edge_time / step)) - 2;
        long long count = std::min<long long>(keep - first_index, static_cast<long long>(latch.size()));
        if (count > 0) {
            latch.erase(latch.begin(), latch.begin() + count);
            first_index += count;
        }
    }

    void report() {
        std::ostringstream text;
        text << "(athwart_rx (fine_steps " << fine_steps << "))";
        parameters_out = text.str();
    }
};

bool check_timing(double sample_interval, double bit_time, std::string &error) {
    if (!(std::isfinite(bit_time) && bit_time > 0.0) || std::fabs(bit_time / table::bit_time - 1.0) > BIT_TIME_TOLERANCE) {
        std::ostringstream text;
        text << "bit_time " << bit_time << " s: the model is built for " << table::bit_time << " s (16 Gb/s) within "
             << BIT_TIME_TOLERANCE * 100 << "%";
        error = text.str();
        return false;
    }
    double ratio = bit_time / sample_interval;
    if (!(std::isfinite(ratio) && sample_interval > 0.0) || std::fabs(ratio - std::round(ratio)) > 1e-6 * ratio ||
        std::round(ratio) < LEAST_SAMPLES_PER_UI || std::round(ratio) > MOST_SAMPLES_PER_UI) {
        std::ostringstream text;
        text << "sample_interval " << sample_interval << " s must divide bit_time into " << LEAST_SAMPLES_PER_UI
             << " to " << MOST_SAMPLES_PER_UI << " whole samples";
        error = text.str();
        return false;
    }
    return true;
}

long fail(const std::string &error, char **msg) {
    failure = "athwart_rx: " + error;
    if (msg) *msg = const_cast<char *>(failure.c_str());
    return 0;
}

}  // namespace

// ENTRY POINTS

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg) {
    if (AMI_memory_handle) *AMI_memory_handle = nullptr;
    if (!impulse_matrix || row_size < 1 || aggressors < 0 || !AMI_memory_handle)
        return fail("Init needs an impulse matrix of at least one row and a handle", msg);
    std::string error;
    if (!check_timing(sample_interval, bit_time, error)) return fail(error, msg);
    auto receiver = new Receiver;
    if (!read_settings(AMI_parameters_in, receiver->values, error)) {
        delete receiver;
        return fail(error, msg);
    }
    receiver->step = sample_interval;
    receiver->bit_time = bit_time;
    receiver->taps = ctle_taps(sample_interval);
    receiver->pole_alpha = std::exp(-sample_interval / table::pole_tau);
    receiver->ring_hz = 0.5 / bit_time + receiver->values["frequency_error_hz"];
    receiver->edge_time = receiver->values["initial_phase_ui"] * bit_time;
    receiver->accumulator = static_cast<long long>(receiver->values["integral_votes"]) / 2;
    receiver->latency = static_cast<std::size_t>(std::lround(receiver->values["detector_latency_ui"]));

    // CTLE ON EVERY ROW
    std::vector<double> row(row_size);
    for (long r = 0; r <= aggressors; r++) {
        double *start = impulse_matrix + r * row_size;
        for (long n = 0; n < row_size; n++) {
            double sum = 0.0;
            long reach = std::min<long>(n + 1, static_cast<long>(receiver->taps.size()));
            for (long k = 0; k < reach; k++) sum += receiver->taps[k] * start[n - k];
            row[n] = sum;
        }
        std::copy(row.begin(), row.end(), start);
    }

    std::ostringstream text;
    text << "athwart_rx: CTLE of " << receiver->taps.size() << " taps at " << sample_interval * 1e12
         << " ps, front end and clock recovery at tt";
    receiver->message = text.str();
    receiver->report();
    if (msg) *msg = const_cast<char *>(receiver->message.c_str());
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
    *AMI_memory_handle = receiver;
    return 1;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory_handle) {
    auto receiver = static_cast<Receiver *>(AMI_memory_handle);
    if (!receiver || !wave || wave_size < 0) return 0;
    if (wave_size > 0) {
        receiver->front_end(wave, wave_size);
        receiver->latch.insert(receiver->latch.end(), wave, wave + wave_size);
        receiver->received += wave_size;
    }
    long samples_per_ui = std::lround(receiver->bit_time / receiver->step);
    long written = receiver->recover(clock_times, wave_size / samples_per_ui + SPARE_CLOCKS);
    if (clock_times) clock_times[written] = -1.0;
    receiver->forget();
    receiver->report();
    if (AMI_parameters_out) *AMI_parameters_out = const_cast<char *>(receiver->parameters_out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory_handle) {
    delete static_cast<Receiver *>(AMI_memory_handle);
    return 1;
}

}
