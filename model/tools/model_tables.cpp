#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>

#include "measure.hpp"

using namespace measure;

namespace {

std::vector<double> rising_edges(const Trace& clock, Window window) {
    return edges(clock, midpoint(clock, window), Edge::rising, window);
}

// One line a window, "label from to", printed back as "label freq_hz".
void flats(const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 4) throw Error("usage: model_tables flats WAVE COLUMN WINDOWS");
    const Trace clock = trace(read_waveform(args[1]), args[2]);
    std::ifstream in(args[3]);
    if (!in) throw Error("cannot read " + args[3]);
    std::string line;
    int count = 0;
    while (std::getline(in, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        std::string label, from, to, extra;
        if (!(fields >> label >> from >> to) || (fields >> extra)) throw Error(args[3] + ": '" + line + "' is not 'label from to'");
        Window window{parse_number(from), parse_number(to)};
        if (!(window.to > window.from) || window.to > clock.time.back() + 1e-15)
            throw Error(args[3] + ": window '" + line + "' is outside the run");
        const auto rising = rising_edges(clock, window);
        if (rising.size() < 2)
            throw Error("window '" + line + "' has " + std::to_string(rising.size()) + " rising edges, 2 are needed");
        out << label << " " << format_number(frequency(rising)) << "\n";
        ++count;
    }
    if (count == 0) throw Error(args[3] + " holds no window");
}

// Time for a step to cover 63 % of its way, its end taken as the mean of the window's last fifth.
void tau(const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 5) throw Error("usage: model_tables tau WAVE COLUMN STEP END");
    const Trace signal = trace(read_waveform(args[1]), args[2]);
    const double step = parse_number(args[3]), end = parse_number(args[4]);
    if (!(end > step) || end > signal.time.back() + 1e-15) throw Error("the step's window is outside the run");
    const double before = signal.at(step);
    const double after = time_average(signal, {end - 0.2 * (end - step), end});
    const double change = after - before;
    if (std::fabs(change) < 1e-4) throw Error("the signal does not step (" + format_number(change) + " V)");
    for (std::size_t i = 1; i < signal.time.size(); ++i) {
        if (signal.time[i] <= step) continue;
        const double a = (signal.value[i - 1] - before) / change, b = (signal.value[i] - before) / change;
        if (b >= 0.632) {
            const double t = signal.time[i - 1] + (0.632 - a) / (b - a) * (signal.time[i] - signal.time[i - 1]);
            out << format_number(std::max(t, step) - step) << "\n";
            return;
        }
    }
    throw Error("the step never covers 63 % of its way");
}

// Phase that the ring gains over an instant change of frequency, divided by that change: the
// time constant of a first-order lag, without resolving single cycles. The windows are counted in
// ring cycles, so a slow ring is judged as a fast one: the last 7 periods before the step and the
// last 8 of the run, at least 8 cycles after the step.
constexpr double rail_start = 5e-9;     // s, the ring's start is left out
constexpr std::size_t rail_before = 8;  // edges before the step
constexpr std::size_t rail_after = 9;   // edges at the end of the run
constexpr std::size_t rail_settle = 8;  // edges from the step to the end window

void rail(const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 4) throw Error("usage: model_tables rail WAVE COLUMN STEP");
    const Trace clock = trace(read_waveform(args[1]), args[2]);
    const double step = parse_number(args[3]);
    const double end = clock.time.back();
    if (!(step > rail_start && step < end)) throw Error("the supply step lies outside the run");
    const auto rising = rising_edges(clock, {rail_start, end});
    const auto first_after = std::upper_bound(rising.begin(), rising.end(), step);
    const std::size_t before_count = static_cast<std::size_t>(first_after - rising.begin());
    const std::size_t after_count = rising.size() - before_count;
    if (before_count < rail_before)
        throw Error(std::to_string(before_count) + " ring edges before the supply step, " +
                    std::to_string(rail_before) + " are needed");
    if (after_count < rail_settle + rail_after)
        throw Error(std::to_string(after_count) + " ring edges after the supply step, " +
                    std::to_string(rail_settle + rail_after) + " are needed");
    const std::vector<double> before_edges(first_after - rail_before, first_after);
    const std::vector<double> after_edges(rising.end() - rail_after, rising.end());
    const double f_before = frequency(before_edges), f_after = frequency(after_edges);
    if (!(f_before > f_after * 1.001)) throw Error("the ring does not slow after the supply step");
    // The phase at the step runs on from the last edge before it at the old frequency, because
    // interpolating across the step would take in the slower cycle.
    const Phase phase(rising);
    const double at_step = phase.at(before_edges.back()) + f_before * (step - before_edges.back());
    const double ideal = at_step + f_after * (after_edges.back() - step);
    const double actual = phase.at(after_edges.back());
    out << format_number(std::max(0.0, (actual - ideal) / (f_before - f_after))) << "\n";
}

// Every rising edge of a column at its midpoint, one time in seconds a line. Twelve digits keep
// a tenth of a picosecond over microseconds, which the model's replay of a deck needs.
void edge_times(const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 3) throw Error("usage: model_tables edges WAVE COLUMN");
    const Trace clock = trace(read_waveform(args[1]), args[2]);
    const auto rising = rising_edges(clock, whole(clock));
    if (rising.size() < 2) throw Error(args[2] + " has " + std::to_string(rising.size()) + " rising edges, 2 are needed");
    char text[32];
    for (double t : rising) {
        std::snprintf(text, sizeof text, "%.12g", t);
        out << text << "\n";
    }
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("model_tables", argc, argv, [](const std::vector<std::string>& args, std::ostream& out) {
        if (args.empty()) throw Error("usage: model_tables flats|tau|rail|edges ...");
        if (args[0] == "flats") return flats(args, out);
        if (args[0] == "tau") return tau(args, out);
        if (args[0] == "rail") return rail(args, out);
        if (args[0] == "edges") return edge_times(args, out);
        throw Error("unknown command " + args[0]);
    });
}
