#pragma once

#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace support {

// PIECEWISE-LINEAR SIGNALS

struct Pwl {
    std::vector<double> time;
    std::vector<double> value;

    void add(double t, double v) {
        if (!time.empty() && !(t > time.back())) throw measure::Error("PWL time must increase");
        time.push_back(t);
        value.push_back(v);
    }

    double at(double t) const {
        if (t <= time.front()) return value.front();
        if (t >= time.back()) return value.back();
        const auto upper = std::upper_bound(time.begin(), time.end(), t);
        const std::size_t i = static_cast<std::size_t>(upper - time.begin());
        return value[i - 1] +
               (t - time[i - 1]) / (time[i] - time[i - 1]) * (value[i] - value[i - 1]);
    }
};

std::vector<double> regular(double first, double step, std::size_t count) {
    std::vector<double> times;
    for (std::size_t i = 0; i < count; ++i) times.push_back(first + step * static_cast<double>(i));
    return times;
}

// Trapezoid wave whose crossings of the middle level fall exactly on the given times.
Pwl clock_wave(const std::vector<double>& rising, const std::vector<double>& falling, double edge,
               double low, double high, double start, double end) {
    std::vector<std::pair<double, bool>> transitions;
    for (double t : rising) transitions.push_back({t, true});
    for (double t : falling) transitions.push_back({t, false});
    std::sort(transitions.begin(), transitions.end());
    for (std::size_t i = 1; i < transitions.size(); ++i)
        if (transitions[i].second == transitions[i - 1].second)
            throw measure::Error("clock_wave: edges do not alternate");

    Pwl wave;
    bool is_high = !transitions.empty() && !transitions.front().second;
    wave.add(start, is_high ? high : low);
    for (const auto& [t, rises] : transitions) {
        wave.add(t - edge / 2, rises ? low : high);
        wave.add(t + edge / 2, rises ? high : low);
        is_high = rises;
    }
    wave.add(end, is_high ? high : low);
    return wave;
}

// Regular clock with its first rising edge at first and the given share of each period high.
Pwl regular_clock(double first, double period, double duty, std::size_t cycles, double edge,
                  double low, double high, double start, double end) {
    const auto rising = regular(first, period, cycles);
    const auto falling = regular(first + duty * period, period, cycles);
    return clock_wave(rising, falling, edge, low, high, start, end);
}

Pwl constant(double v, double start, double end) {
    Pwl wave;
    wave.add(start, v);
    wave.add(end, v);
    return wave;
}

// WAVEFORM FILES

// Writes an ngspice wrdata file sampled at every corner and on a regular grid.
void write_waveform(const std::string& path, const std::vector<std::string>& names,
                    const std::vector<Pwl>& signals, double step) {
    double start = signals.front().time.front();
    double end = signals.front().time.back();
    std::vector<double> grid;
    for (const Pwl& signal : signals) {
        start = std::min(start, signal.time.front());
        end = std::max(end, signal.time.back());
        grid.insert(grid.end(), signal.time.begin(), signal.time.end());
    }
    for (double t = start; t < end; t += step) grid.push_back(t);
    grid.push_back(end);
    std::sort(grid.begin(), grid.end());
    std::vector<double> times;
    for (double t : grid)
        if (times.empty() || t - times.back() > 1e-18) times.push_back(t);

    std::ofstream file(path);
    file << " time";
    for (const auto& name : names) file << "  " << name;
    file << "\n";
    char text[40];
    for (double t : times) {
        std::snprintf(text, sizeof text, " %.15e", t);
        file << text;
        for (const Pwl& signal : signals) {
            std::snprintf(text, sizeof text, " %.15e", signal.at(t));
            file << text;
        }
        file << " \n";
    }
    if (!file) throw measure::Error("cannot write " + path);
}

std::string read_text(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary);
    file << text;
    if (!file) throw measure::Error("cannot write " + path);
}

// TOOL RUNS

struct Result {
    int status = -1;
    std::string output;
    std::map<std::string, double> figures;

    bool has(const std::string& name) const { return figures.count(name) != 0; }
};

Result run(const std::string& command) {
    Result result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe) throw measure::Error("cannot run " + command);
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe)) result.output += buffer;
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::istringstream lines(result.output);
    std::string line;
    while (std::getline(lines, line)) {
        const auto equals = line.find(" = ");
        if (equals == std::string::npos) continue;
        result.figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return result;
}

std::string quote(const std::string& text) {
    return "'" + text + "'";
}

// CHECKS

class Checker {
public:
    explicit Checker(std::string test) : test_(std::move(test)) {}

    void check(bool ok, const std::string& what) {
        ++checks_;
        if (!ok) ++failures_;
        std::cout << (ok ? "  ok    " : "  FAIL  ") << what << "\n";
    }

    void near(double got, double want, double tolerance, const std::string& what) {
        std::ostringstream line;
        line << what << ": " << measure::format_number(got) << ", expected "
             << measure::format_number(want) << " within " << tolerance;
        check(std::fabs(got - want) <= tolerance, line.str());
    }

    void figure(const Result& result, const std::string& name, double want, double tolerance,
                const std::string& what) {
        if (!result.has(name)) {
            check(false, what + ": " + name + " was not printed");
            return;
        }
        near(result.figures.at(name), want, tolerance, what + ": " + name);
    }

    void absent(const Result& result, const std::string& name, const std::string& what) {
        check(!result.has(name), what + ": " + name + " is not printed");
    }

    void succeeds(const Result& result, const std::string& what) {
        check(result.status == 0, what + ": exits 0");
        if (result.status != 0) std::cout << result.output;
    }

    void fails(const Result& result, const std::string& what) {
        check(result.status != 0 && result.figures.empty(),
              what + ": exits non-zero with no figure");
    }

    template <class Body>
    void throws(Body body, const std::string& what) {
        try {
            body();
        } catch (const measure::Error& error) {
            check(true, what + " (" + error.what() + ")");
            return;
        }
        check(false, what + ": no error raised");
    }

    int finish() const {
        std::cout << test_ << ": " << checks_ - failures_ << " of " << checks_
                  << " checks passed\n";
        return failures_ == 0 ? 0 : 1;
    }

private:
    std::string test_;
    int checks_ = 0;
    int failures_ = 0;
};

}  // namespace support
