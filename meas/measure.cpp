#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <iterator>
#include <sstream>

namespace measure {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    return {std::istream_iterator<std::string>(stream), std::istream_iterator<std::string>()};
}

bool to_double(const std::string& text, double& value) {
    if (text.empty()) return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end == begin + text.size() && errno != ERANGE && std::isfinite(value);
}

std::string where(const std::string& path, std::size_t line) {
    return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

// WAVEFORM FILES

std::size_t Waveform::index(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return i;
    std::string found;
    for (const auto& present : names) found += " " + present;
    throw Error(path + ": no column " + name + " (columns:" + found + ")");
}

const std::vector<double>& Waveform::column(const std::string& name) const {
    return columns[index(name)];
}

Waveform read_waveform(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Error(path + ": cannot open");
    const std::string text{std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
    if (file.bad()) throw Error(path + ": read error");
    if (text.empty()) throw Error(path + ": empty file");

    // ngspice ends every row with a newline, so a missing one means the file was cut off
    if (text.back() != '\n') throw Error(path + ": last row has no newline (file cut off)");

    Waveform waveform;
    waveform.path = path;
    std::istringstream lines(text);
    std::string line;
    std::size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const auto fields = split(line);
        if (fields.empty()) throw Error(where(path, number) + "blank line");

        if (number == 1) {
            if (fields.front() != "time")
                throw Error(where(path, number) + "header does not start with time");
            if (fields.size() < 2) throw Error(where(path, number) + "header names no signal");
            for (std::size_t i = 0; i < fields.size(); ++i)
                for (std::size_t j = 0; j < i; ++j)
                    if (fields[i] == fields[j])
                        throw Error(where(path, number) + "column " + fields[i] + " appears twice");
            waveform.names = fields;
            waveform.columns.assign(fields.size(), {});
            continue;
        }

        if (fields.size() != waveform.names.size())
            throw Error(where(path, number) + std::to_string(fields.size()) + " fields, expected " +
                        std::to_string(waveform.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value = 0;
            if (!to_double(fields[i], value))
                throw Error(where(path, number) + "field '" + fields[i] + "' is not a number");
            waveform.columns[i].push_back(value);
        }
        const auto& time = waveform.columns.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw Error(where(path, number) + "time does not increase");
    }

    if (waveform.columns.empty() || waveform.rows() < 2)
        throw Error(path + ": fewer than 2 rows of data");
    return waveform;
}

// SIGNALS

double Trace::at(double t) const {
    if (time.empty() || t < time.front() || t > time.back())
        throw Error("time " + format_number(t) + " s is outside the trace");
    const auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end()) return value.back();
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0) return value.front();
    const double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

Trace trace(const Waveform& waveform, const std::string& name) {
    return {waveform.time(), waveform.column(name)};
}

Trace trace_at(const Waveform& waveform, std::size_t index) {
    if (index == 0 || index >= waveform.names.size())
        throw Error(waveform.path + ": no signal column " + std::to_string(index + 1) + " (" +
                    std::to_string(waveform.names.size()) + " columns)");
    return {waveform.time(), waveform.columns[index]};
}

Window whole(const Trace& signal) {
    return {signal.time.front(), signal.time.back()};
}

Window second_half(const Trace& signal) {
    const double start = signal.time.front();
    const double end = signal.time.back();
    return {start + 0.5 * (end - start), end};
}

Swing swing(const Trace& signal, Window window) {
    Swing result{0, 0};
    bool any = false;
    for (std::size_t i = 0; i < signal.time.size(); ++i) {
        if (signal.time[i] < window.from || signal.time[i] > window.to) continue;
        const double v = signal.value[i];
        if (!any) result = {v, v};
        result.low = std::min(result.low, v);
        result.high = std::max(result.high, v);
        any = true;
    }
    if (!any)
        throw Error("no sample between " + format_number(window.from) + " s and " +
                    format_number(window.to) + " s");
    return result;
}

double time_average(const Trace& signal, Window window) {
    if (!(window.to > window.from))
        throw Error("an average needs an interval that ends after it starts");
    const double first = signal.at(window.from);
    const double last = signal.at(window.to);
    double area = 0;
    double t0 = window.from;
    double v0 = first;
    for (std::size_t i = 0; i < signal.time.size(); ++i) {
        if (signal.time[i] <= window.from) continue;
        if (signal.time[i] >= window.to) break;
        area += 0.5 * (v0 + signal.value[i]) * (signal.time[i] - t0);
        t0 = signal.time[i];
        v0 = signal.value[i];
    }
    area += 0.5 * (v0 + last) * (window.to - t0);
    return area / (window.to - window.from);
}

double midpoint(const Trace& signal, Window window, double least_swing) {
    const Swing range = swing(signal, window);
    if (range.size() < least_swing)
        throw Error("swing of " + format_number(range.size()) + " V is below " +
                    format_number(least_swing) + " V, no edges to measure");
    return range.middle();
}

// EDGES AND PULSES

// A sample at or above the level counts as high, so rising and falling crossings always alternate.
std::vector<Crossing> crossings(const Trace& signal, double level, Window window) {
    std::vector<Crossing> found;
    for (std::size_t i = 1; i < signal.time.size(); ++i) {
        const double v0 = signal.value[i - 1];
        const double v1 = signal.value[i];
        const bool high0 = v0 >= level;
        const bool high1 = v1 >= level;
        if (high0 == high1) continue;
        const double t0 = signal.time[i - 1];
        const double t1 = signal.time[i];
        const double t = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        if (t < window.from || t > window.to) continue;
        found.push_back({t, high1 ? Edge::rising : Edge::falling});
    }
    return found;
}

std::vector<double> edges(const Trace& signal, double level, Edge edge, Window window) {
    std::vector<double> times;
    for (const auto& crossing : crossings(signal, level, window))
        if (crossing.edge == edge) times.push_back(crossing.time);
    return times;
}

Spread spread(const std::vector<double>& values) {
    if (values.empty()) throw Error("no values to average");
    Spread result{0, values.front(), values.front(), values.size()};
    double sum = 0;
    for (double v : values) {
        sum += v;
        result.min = std::min(result.min, v);
        result.max = std::max(result.max, v);
    }
    result.mean = sum / static_cast<double>(values.size());
    return result;
}

std::vector<double> periods(const std::vector<double>& edge_times) {
    if (edge_times.size() < 2)
        throw Error(std::to_string(edge_times.size()) + " edges, a period needs 2");
    std::vector<double> result;
    for (std::size_t i = 1; i < edge_times.size(); ++i)
        result.push_back(edge_times[i] - edge_times[i - 1]);
    return result;
}

Spread period_spread(const std::vector<double>& edge_times) {
    return spread(periods(edge_times));
}

double mean_period(const std::vector<double>& edge_times) {
    if (edge_times.size() < 2)
        throw Error(std::to_string(edge_times.size()) + " edges, a period needs 2");
    return (edge_times.back() - edge_times.front()) / static_cast<double>(edge_times.size() - 1);
}

double frequency(const std::vector<double>& edge_times) {
    return 1.0 / mean_period(edge_times);
}

std::vector<Pulse> pulses(const Trace& signal, double level, Window window) {
    const auto found = crossings(signal, level, window);
    std::vector<Pulse> result;
    for (std::size_t i = 1; i < found.size(); ++i)
        result.push_back({found[i - 1].time, found[i].time - found[i - 1].time,
                          found[i - 1].edge == Edge::rising});
    return result;
}

double duty_cycle(const Trace& signal, double level, Window window) {
    const auto rising = edges(signal, level, Edge::rising, window);
    if (rising.size() < 2)
        throw Error(std::to_string(rising.size()) + " rising edges, a duty cycle needs 2");
    double high_time = 0;
    for (const auto& pulse : pulses(signal, level, {rising.front(), rising.back()}))
        if (pulse.high) high_time += pulse.width;
    return high_time / (rising.back() - rising.front());
}

// PHASE

Phase::Phase(std::vector<double> edge_times) : edges_(std::move(edge_times)) {
    if (edges_.size() < 2) throw Error(std::to_string(edges_.size()) + " edges, a phase needs 2");
    for (std::size_t i = 1; i < edges_.size(); ++i)
        if (!(edges_[i] > edges_[i - 1])) throw Error("edge times do not increase");
}

double Phase::at(double t) const {
    if (t < edges_.front() || t > edges_.back())
        throw Error("time " + format_number(t) + " s is outside the edges (" +
                    format_number(edges_.front()) + " s to " + format_number(edges_.back()) +
                    " s)");
    const auto upper = std::upper_bound(edges_.begin(), edges_.end(), t);
    const std::size_t k = static_cast<std::size_t>(upper - edges_.begin()) - 1;
    if (k + 1 == edges_.size()) return static_cast<double>(k);
    return static_cast<double>(k) + (t - edges_[k]) / (edges_[k + 1] - edges_[k]);
}

double mean_frequency(const Phase& phase, double from, double to) {
    if (!(to > from)) throw Error("mean frequency needs an interval that ends after it starts");
    return (phase.at(to) - phase.at(from)) / (to - from);
}

// NUMBERS AND FIGURES

double parse_number(const std::string& text) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || errno == ERANGE || !std::isfinite(value))
        throw Error("'" + text + "' is not a number");

    std::string suffix(end);
    std::transform(suffix.begin(), suffix.end(), suffix.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    static const std::pair<const char*, double> scales[] = {
        {"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3}, {"k", 1e3},   {"meg", 1e6}, {"g", 1e9},
    };
    for (const auto& scale : scales)
        if (suffix == scale.first) return value * scale.second;
    throw Error("'" + text + "' has an unknown suffix");
}

std::string format_number(double value) {
    if (!std::isfinite(value)) throw Error("figure is not finite");
    char text[64];
    const double size = std::fabs(value);
    if (value == std::rint(value) && size < 1e12) {
        std::snprintf(text, sizeof text, "%.0f", value);
    } else if (size >= 1e5) {
        std::snprintf(text, sizeof text, "%.1f", value);
    } else if (size >= 1e-4) {
        std::snprintf(text, sizeof text, "%.6g", value);
    } else {
        // keep tiny values out of exponent form, which reads as a missing unit prefix
        std::snprintf(text, sizeof text, "%.12f", value);
        std::string trimmed(text);
        trimmed.erase(trimmed.find_last_not_of('0') + 1);
        return trimmed;
    }
    return text;
}

void print_figure(std::ostream& out, const std::string& name, double value) {
    out << name << " = " << format_number(value) << "\n";
}

// TOOL ENTRY

int run_tool(const std::string& tool, int argc, char** argv,
             const std::function<void(const std::vector<std::string>&, std::ostream&)>& body) {
    // Figures are held back until the tool succeeds, so a failed run prints none.
    std::ostringstream out;
    try {
        body(std::vector<std::string>(argv + 1, argv + argc), out);
    } catch (const std::exception& error) {
        std::cerr << tool << ": " << error.what() << "\n";
        return 1;
    }
    std::cout << out.str();
    std::cout.flush();
    if (!std::cout) {
        std::cerr << tool << ": cannot write the figures\n";
        return 1;
    }
    return 0;
}

}  // namespace measure
