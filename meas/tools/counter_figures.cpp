#include "measure.hpp"

#include <algorithm>
#include <filesystem>
#include <iostream>
#include <regex>

using namespace measure;
namespace fs = std::filesystem;

namespace {

constexpr std::size_t judged_steps = 64;
constexpr double sample_share = 0.9;  // of the way from one clock edge to the next
const char* const bit_names[] = {"v(g4)", "v(g3)", "v(g2)", "v(g1)", "v(g0)"};

struct Run {
    std::string label;  // MHz from the file name
    double frequency = 0;
    bool pass = false;
};

unsigned gray_to_binary(unsigned gray) {
    unsigned binary = gray;
    for (unsigned shift = gray >> 1; shift != 0; shift >>= 1) binary ^= shift;
    return binary;
}

Run judge(const fs::path& file, const std::string& label, std::ostream& out) {
    const Waveform waveform = read_waveform(file.string());
    const Trace clock = trace(waveform, "v(clk)");
    std::vector<Trace> bits;
    for (const char* name : bit_names) bits.push_back(trace(waveform, name));

    const Swing range = swing(clock, whole(clock));
    const double level = midpoint(clock, whole(clock));
    const double threshold = 0.5 * range.high;
    const auto rising = edges(clock, level, Edge::rising, whole(clock));
    if (rising.size() < 2)
        throw Error(file.string() + ": " + std::to_string(rising.size()) +
                    " clock rising edges, a frequency needs 2");

    Run run;
    run.label = label;
    run.frequency = frequency(rising);

    // SAMPLE AND DECODE
    std::vector<unsigned> counts;
    std::vector<double> sample_times;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        const double t = rising[k] + sample_share * (rising[k + 1] - rising[k]);
        unsigned gray = 0;
        for (const Trace& bit : bits) gray = (gray << 1) | (bit.at(t) > threshold ? 1u : 0u);
        counts.push_back(gray_to_binary(gray));
        sample_times.push_back(t);
    }

    // JUDGE THE LAST STEPS
    const std::size_t steps = counts.empty() ? 0 : counts.size() - 1;
    out << file.stem().string() << ": " << format_number(run.frequency * 1e-6) << " MHz, "
        << rising.size() << " rising edges, " << steps << " steps";
    if (steps < judged_steps) {
        out << ", fewer than " << judged_steps << " steps to judge\n";
        return run;
    }
    run.pass = true;
    for (std::size_t k = counts.size() - judged_steps; k < counts.size(); ++k) {
        if (((counts[k] - counts[k - 1]) & 31u) == 1u) continue;
        out << ", wrong step from " << counts[k - 1] << " to " << counts[k] << " at "
            << format_number(sample_times[k] * 1e9) << " ns";
        run.pass = false;
        break;
    }
    out << (run.pass ? ", counted every edge\n" : "\n");
    return run;
}

void counter_figures(const std::string& directory, std::ostream& out) {
    if (!fs::is_directory(directory)) throw Error(directory + " is not a directory");

    const std::regex file_name(R"(counter_f([0-9]+)\.txt)");
    std::vector<std::pair<fs::path, std::string>> files;
    for (const auto& entry : fs::directory_iterator(directory)) {
        const std::string name = entry.path().filename().string();
        std::smatch match;
        if (std::regex_match(name, match, file_name)) files.emplace_back(entry.path(), match[1]);
    }
    if (files.empty()) throw Error("no counter_f*.txt in " + directory);
    std::sort(files.begin(), files.end());

    std::vector<Run> runs;
    for (const auto& [file, label] : files) runs.push_back(judge(file, label, out));
    std::sort(runs.begin(), runs.end(),
              [](const Run& a, const Run& b) { return a.frequency < b.frequency; });

    for (const Run& run : runs) print_figure(out, "pass_f" + run.label, run.pass ? 1 : 0);

    // HIGHEST PASSING FREQUENCY
    const Run* highest = nullptr;
    for (const Run& run : runs) {
        if (!run.pass) break;
        highest = &run;
    }
    if (highest)
        print_figure(out, "f_max_mhz", highest->frequency * 1e-6);
    else
        out << "f_max_mhz not given: the counter failed at the lowest frequency, "
            << runs.front().label << " MHz\n";
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("counter_figures", argc, argv,
                    [](const std::vector<std::string>& args, std::ostream& out) {
                        if (args.size() != 1) throw Error("usage: counter_figures DIR");
                        counter_figures(args[0], out);
                    });
}
