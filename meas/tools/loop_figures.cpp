#include "measure.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>

using namespace measure;

namespace {

struct TraceRow {
    long edge;
    long cycle;
    long lock;
    long gear;  // 1 in the narrow gear
};

long to_integer(const std::string& text, const std::string& where) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(begin, &end, 10);
    if (text.empty() || end != begin + text.size() || errno == ERANGE)
        throw Error(where + "'" + text + "' is not an integer");
    return value;
}

long to_flag(const std::string& text, const std::string& name, const std::string& where) {
    const long value = to_integer(text, where);
    if (value != 0 && value != 1) throw Error(where + name + " is neither 0 nor 1");
    return value;
}

// LOGIC TRACE
// Lines that start with "host:" come from the register host. A mismatch fails, and so does a
// trace with no "host: ok", because then the presets were never confirmed.

std::vector<TraceRow> read_logic_trace(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Error(path + ": cannot open");
    const std::string text{std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
    if (text.empty()) throw Error(path + ": empty file");
    if (text.back() != '\n') throw Error(path + ": last line has no newline (file cut off)");

    std::istringstream lines(text);
    std::string line;
    std::getline(lines, line);
    std::istringstream header_stream(line);
    const std::vector<std::string> header{std::istream_iterator<std::string>(header_stream),
                                          std::istream_iterator<std::string>()};
    const auto column = [&](const std::string& name) {
        const auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end()) throw Error(path + ": header has no column " + name);
        return static_cast<std::size_t>(found - header.begin());
    };
    const std::size_t edge_column = column("edge");
    const std::size_t cycle_column = column("cycle");
    const std::size_t lock_column = column("lock");
    const std::size_t gear_column = column("gear");

    std::vector<TraceRow> rows;
    std::size_t number = 1;
    bool host_ok = false;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (line.rfind("host:", 0) == 0) {
            if (line.rfind("host: mismatch", 0) == 0) throw Error(where + line);
            if (line.rfind("host: ok", 0) == 0) host_ok = true;
            continue;
        }
        std::istringstream fields_stream(line);
        const std::vector<std::string> fields{std::istream_iterator<std::string>(fields_stream),
                                              std::istream_iterator<std::string>()};
        if (fields.size() != header.size())
            throw Error(where + std::to_string(fields.size()) + " fields, expected " +
                        std::to_string(header.size()));
        const TraceRow row{to_integer(fields[edge_column], where),
                           to_integer(fields[cycle_column], where),
                           to_flag(fields[lock_column], "lock", where),
                           to_flag(fields[gear_column], "gear", where)};
        if (row.edge < 1) throw Error(where + "edges are counted from 1");
        if (!rows.empty() &&
            (row.edge != rows.back().edge + 1 || row.cycle != rows.back().cycle + 1))
            throw Error(where + "edge and cycle must each rise by 1 a line");
        rows.push_back(row);
    }
    if (rows.empty()) throw Error(path + ": no reference cycles");
    if (!host_ok) throw Error(path + ": no 'host: ok' line, so the presets were not confirmed");
    return rows;
}

// FIGURES

struct Options {
    std::string directory;
    double ratio = 0;
    long cycles_from = 25;
    long cycles_to = 40;
    long power_from = 35;
    long power_to = 50;
};

Options parse(const std::vector<std::string>& args) {
    Options options;
    bool have_ratio = false;
    for (std::size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg.rfind("--", 0) != 0) {
            if (!options.directory.empty()) throw Error("more than one folder given");
            options.directory = arg;
            continue;
        }
        if (i + 1 == args.size()) throw Error(arg + " needs a value");
        const std::string& value = args[++i];
        if (arg == "--ratio") {
            options.ratio = parse_number(value);
            have_ratio = true;
        } else if (arg == "--cycles-from") {
            options.cycles_from = to_integer(value, arg + ": ");
        } else if (arg == "--cycles-to") {
            options.cycles_to = to_integer(value, arg + ": ");
        } else if (arg == "--power-from") {
            options.power_from = to_integer(value, arg + ": ");
        } else if (arg == "--power-to") {
            options.power_to = to_integer(value, arg + ": ");
        } else {
            throw Error("unknown option " + arg);
        }
    }
    if (options.directory.empty() || !have_ratio)
        throw Error(
            "usage: loop_figures DIR --ratio N [--cycles-from 25 --cycles-to 40 --power-from 35 "
            "--power-to 50]");
    if (!(options.ratio > 0)) throw Error("the ratio must be positive");
    if (options.cycles_to < options.cycles_from || options.power_to < options.power_from)
        throw Error("a cycle window ends before it starts");
    return options;
}

void loop_figures(const std::vector<std::string>& args, std::ostream& out) {
    const Options options = parse(args);
    const Waveform waveform = read_waveform(options.directory + "/loop.txt");
    const auto rows = read_logic_trace(options.directory + "/logic_trace.txt");

    // REFERENCE EDGES BY CYCLE
    const Trace reference = trace(waveform, "v(ref_clk)");
    const auto reference_edges =
        edges(reference, midpoint(reference, whole(reference)), Edge::rising, whole(reference));
    const auto edge_time = [&](long cycle) {
        const long first = rows.front().cycle;
        if (cycle < first || cycle > rows.back().cycle)
            throw Error("cycle " + std::to_string(cycle) + " is not in the logic trace (cycles " +
                        std::to_string(first) + " to " + std::to_string(rows.back().cycle) + ")");
        const long edge = rows[static_cast<std::size_t>(cycle - first)].edge;
        if (static_cast<std::size_t>(edge) > reference_edges.size())
            throw Error("cycle " + std::to_string(cycle) + " is reference edge " +
                        std::to_string(edge) + ", but loop.txt holds " +
                        std::to_string(reference_edges.size()) + " rising edges of v(ref_clk)");
        return reference_edges[static_cast<std::size_t>(edge - 1)];
    };

    const Trace output = trace(waveform, "v(clk_out)");
    const Phase phase(edges(output, midpoint(output, whole(output)), Edge::rising, whole(output)));

    // LOCK
    const long last_cycle = rows.back().cycle;
    if (last_cycle < 0) throw Error("the logic trace ends before the warm start");
    if (rows.back().lock == 0) {
        out << "lock_cycles not given: the lock flag was not held, it is 0 at the last cycle, "
            << last_cycle << "\n";
    } else {
        std::size_t held = rows.size() - 1;
        while (held > 0 && rows[held - 1].lock == 1 && rows[held - 1].cycle >= 0) --held;
        print_figure(out, "lock_cycles", static_cast<double>(rows[held].cycle));
    }

    // NARROW GEAR HELD AT THE END
    long narrow_held = 0;
    for (auto row = rows.rbegin(); row != rows.rend() && row->lock == 1 && row->gear == 1; ++row)
        ++narrow_held;
    print_figure(out, "narrow_held_cycles", static_cast<double>(narrow_held));

    // FREQUENCY ERROR
    const long a = options.cycles_from;
    const long b = options.cycles_to + 1;
    const double cycles = phase.at(edge_time(b)) - phase.at(edge_time(a));
    print_figure(out, "ferr16_pct",
                 100 * std::abs(cycles / (options.ratio * static_cast<double>(b - a)) - 1));

    // POWER
    const Trace supply = trace(waveform, "v(vdd)");
    const Trace current = trace(waveform, "i(vdd)");
    Trace power{supply.time, supply.value};
    for (std::size_t i = 0; i < power.value.size(); ++i)
        power.value[i] = -supply.value[i] * current.value[i];
    const Window power_window{edge_time(options.power_from), edge_time(options.power_to + 1)};
    print_figure(out, "power_mw", 1e3 * time_average(power, power_window));

    // FINAL FREQUENCY
    print_figure(out, "freq_final_mhz",
                 1e-6 * mean_frequency(phase, edge_time(last_cycle - 8), edge_time(last_cycle)));
    print_figure(out, "cycles", static_cast<double>(last_cycle));
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("loop_figures", argc, argv, loop_figures);
}
