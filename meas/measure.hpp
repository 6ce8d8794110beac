#pragma once

#include <cstddef>
#include <functional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// WAVEFORM FILES

struct Waveform {
    std::string path;
    std::vector<std::string> names;            // time first
    std::vector<std::vector<double>> columns;  // one per name

    std::size_t rows() const { return columns.front().size(); }
    const std::vector<double>& time() const { return columns.front(); }
    double start() const { return time().front(); }
    double end() const { return time().back(); }
    std::size_t index(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
};

Waveform read_waveform(const std::string& path);

// SIGNALS

struct Trace {
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;  // linear interpolation inside the trace
};

Trace trace(const Waveform& waveform, const std::string& name);
Trace trace_at(const Waveform& waveform, std::size_t index);

struct Window {
    double from;
    double to;
};

Window whole(const Trace& signal);
Window second_half(const Trace& signal);

struct Swing {
    double low;
    double high;

    double middle() const { return 0.5 * (low + high); }
    double size() const { return high - low; }
};

constexpr double minimum_swing = 0.1;  // V

Swing swing(const Trace& signal, Window window);
double time_average(const Trace& signal, Window window);  // trapezoidal, ends interpolated
double midpoint(const Trace& signal, Window window, double least_swing = minimum_swing);

// EDGES AND PULSES

enum class Edge { rising, falling };

struct Crossing {
    double time;
    Edge edge;
};

std::vector<Crossing> crossings(const Trace& signal, double level, Window window);
std::vector<double> edges(const Trace& signal, double level, Edge edge, Window window);

struct Spread {
    double mean;
    double min;
    double max;
    std::size_t count;
};

Spread spread(const std::vector<double>& values);
std::vector<double> periods(const std::vector<double>& edge_times);
Spread period_spread(const std::vector<double>& edge_times);
double mean_period(const std::vector<double>& edge_times);
double frequency(const std::vector<double>& edge_times);

struct Pulse {
    double start;
    double width;
    bool high;
};

std::vector<Pulse> pulses(const Trace& signal, double level, Window window);
double duty_cycle(const Trace& signal, double level, Window window);

// PHASE

class Phase {
public:
    explicit Phase(std::vector<double> edge_times);

    double at(double t) const;  // cycles since the first edge
    double first() const { return edges_.front(); }
    double last() const { return edges_.back(); }
    std::size_t count() const { return edges_.size(); }

private:
    std::vector<double> edges_;
};

double mean_frequency(const Phase& phase, double from, double to);

// NUMBERS AND FIGURES

double parse_number(const std::string& text);  // accepts SPICE scale suffixes (f p n u m k meg g)
void print_figure(std::ostream& out, const std::string& name, double value);
std::string format_number(double value);

// Runs a tool's body on its arguments and turns any exception into a message and exit status 1.
int run_tool(const std::string& tool, int argc, char** argv,
             const std::function<void(const std::vector<std::string>&, std::ostream&)>& body);

}  // namespace measure
