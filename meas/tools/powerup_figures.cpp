#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>

using namespace measure;

namespace {

constexpr std::size_t least_edges = 4;  // rising edges in the window of a running ring
constexpr double longest_gap = 2;       // reference periods without a rising edge, anywhere in the window
constexpr double stopped_error = 100;   // %, read for a ring that does not run

struct Case {
    std::string name;
    std::string path;
    Window window;
};

struct Run {
    std::vector<double> rising;
    double gap = 0;  // longest time in the window without a rising edge
};

Trace clock_of(const Case& run) {
    const Waveform waveform = read_waveform(run.path);
    if (waveform.start() > run.window.from || waveform.end() < run.window.to)
        throw Error(run.path + " runs from " + format_number(waveform.start() * 1e9) + " to " +
                    format_number(waveform.end() * 1e9) + " ns, short of the window from " +
                    format_number(run.window.from * 1e9) + " to " + format_number(run.window.to * 1e9) +
                    " ns");
    return trace(waveform, "v(clk_out)");
}

Run rising_edges(const Trace& clock, double level, Window window) {
    Run run;
    run.rising = edges(clock, level, Edge::rising, window);
    double last = window.from;
    for (double t : run.rising) {
        run.gap = std::max(run.gap, t - last);
        last = t;
    }
    run.gap = std::max(run.gap, window.to - last);
    return run;
}

Window window_of(const std::string& from, const std::string& to) {
    const Window window{parse_number(from), parse_number(to)};
    if (!(window.to > window.from)) throw Error("the window from " + from + " to " + to + " ends before it starts");
    return window;
}

void powerup_figures(const std::vector<std::string>& args, std::ostream& out) {
    std::vector<std::string> positional;
    std::vector<std::pair<std::string, std::string>> worst;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--worst") {
            if (i + 2 >= args.size()) throw Error("--worst needs a figure and a case prefix");
            worst.push_back({args[i + 1], args[i + 2]});
            i += 2;
        } else if (args[i].rfind("--", 0) == 0) {
            throw Error("unknown option " + args[i]);
        } else {
            positional.push_back(args[i]);
        }
    }
    if (positional.size() < 3 || (positional.size() - 3) % 4 != 0)
        throw Error("usage: powerup_figures REFERENCE FROM TO [NAME FILE FROM TO]... [--worst FIGURE PREFIX]...");

    const std::regex word("[a-z][a-z0-9_]*");
    std::vector<Case> cases;
    std::set<std::string> names{"reference"};
    for (std::size_t i = 3; i < positional.size(); i += 4) {
        const std::string& name = positional[i];
        if (!std::regex_match(name, word)) throw Error("'" + name + "' is not a case name");
        if (!names.insert(name).second) throw Error("case " + name + " is given twice");
        cases.push_back({name, positional[i + 1], window_of(positional[i + 2], positional[i + 3])});
    }
    for (const auto& [figure, prefix] : worst)
        if (!std::regex_match(figure, word)) throw Error("'" + figure + "' is not a figure name");

    // REFERENCE
    // Its clock must run clean through its window, because every case is held to it.
    const Case reference{"reference", positional[0], window_of(positional[1], positional[2])};
    const Trace reference_clock = clock_of(reference);
    const double level = midpoint(reference_clock, reference.window);
    const Run clean = rising_edges(reference_clock, level, reference.window);
    if (clean.rising.size() < least_edges)
        throw Error("the reference has " + std::to_string(clean.rising.size()) + " rising edges in its window, " +
                    std::to_string(least_edges) + " are needed");
    const double reference_hz = frequency(clean.rising);
    if (clean.gap > longest_gap / reference_hz)
        throw Error("the reference's clock stops for " + format_number(clean.gap * 1e9) + " ns in its window");
    print_figure(out, "reference_mhz", reference_hz * 1e-6);
    print_figure(out, "reference_edges", static_cast<double>(clean.rising.size()));

    // CASES
    // A case runs when it has enough rising edges and no gap of over two reference periods. A
    // ring that stops or stalls in the window reads 100 %, so its mean over the edges it does give
    // never passes.
    std::vector<std::pair<std::string, double>> errors;
    for (const Case& run : cases) {
        const Run found = rising_edges(clock_of(run), level, run.window);
        print_figure(out, run.name + "_edges", static_cast<double>(found.rising.size()));
        double error = stopped_error;
        if (found.rising.size() < least_edges) {
            out << run.name << ": clk_out does not run, " << found.rising.size() << " rising edges from "
                << format_number(run.window.from * 1e9) << " to " << format_number(run.window.to * 1e9)
                << " ns\n";
        } else if (found.gap > longest_gap / reference_hz) {
            out << run.name << ": clk_out stalls for " << format_number(found.gap * 1e9) << " ns in the window\n";
        } else {
            const double hz = frequency(found.rising);
            print_figure(out, run.name + "_mhz", hz * 1e-6);
            error = 100 * std::fabs(hz / reference_hz - 1);
        }
        print_figure(out, run.name + "_error_pct", error);
        errors.push_back({run.name, error});
    }

    // WORST OF A GROUP
    for (const auto& [figure, prefix] : worst) {
        double largest = -1;
        for (const auto& [name, error] : errors)
            if (name.rfind(prefix, 0) == 0) largest = std::max(largest, error);
        if (largest < 0) throw Error("no case begins with " + prefix + " for " + figure);
        print_figure(out, figure, largest);
    }
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("powerup_figures", argc, argv, powerup_figures);
}
