#include "support.hpp"

#include <filesystem>

using namespace measure;
using namespace support;
namespace fs = std::filesystem;

namespace {

struct CounterRun {
    double mhz;
    std::size_t edges = 80;
    int skip_at = -1;    // edge after which the count jumps by 2
    int stuck_bit = -1;  // Gray bit held low
    unsigned start = 7;  // count before the first edge
};

unsigned binary_to_gray(unsigned binary) {
    return binary ^ (binary >> 1);
}

// The Gray bits settle 20 % of a period after each clock rising edge.
void write_counter(const std::string& path, const CounterRun& run) {
    const double period = 1e-6 / run.mhz;
    const double first = 5e-9;
    const double end = first + (static_cast<double>(run.edges) + 0.5) * period;
    const double edge = 30e-12;
    const Pwl clock = regular_clock(first, period, 0.5, run.edges, edge, 0, 1.8, 0, end);

    std::vector<unsigned> counts{run.start};
    for (std::size_t k = 0; k < run.edges; ++k) {
        unsigned next = counts.back() + 1;
        if (static_cast<int>(k) == run.skip_at) ++next;
        counts.push_back(next & 31u);
    }

    std::vector<Pwl> bits;
    for (int bit = 4; bit >= 0; --bit) {
        const auto level = [&](unsigned count) {
            if (bit == run.stuck_bit) return 0.0;
            return (binary_to_gray(count) >> bit) & 1u ? 1.8 : 0.0;
        };
        Pwl wave;
        wave.add(0, level(counts.front()));
        for (std::size_t k = 0; k < run.edges; ++k) {
            const double before = level(counts[k]);
            const double after = level(counts[k + 1]);
            if (before == after) continue;
            const double t = first + static_cast<double>(k) * period + 0.2 * period;
            wave.add(t - edge / 2, before);
            wave.add(t + edge / 2, after);
        }
        wave.add(end, level(counts.back()));
        bits.push_back(wave);
    }

    std::vector<Pwl> columns{clock};
    columns.insert(columns.end(), bits.begin(), bits.end());
    write_waveform(path, {"v(clk)", "v(g4)", "v(g3)", "v(g2)", "v(g1)", "v(g0)"}, columns, 10e-12);
}

std::string counter_folder(const std::string& directory, const std::vector<CounterRun>& runs,
                           const std::vector<std::string>& labels) {
    fs::create_directories(directory);
    for (std::size_t i = 0; i < runs.size(); ++i)
        write_counter(directory + "/counter_f" + labels[i] + ".txt", runs[i]);
    return directory;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: counter_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/counter_figures";
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("counter_tool");

    // HIGHEST FREQUENCY FAILS
    CounterRun skipping{1200};
    skipping.skip_at = 40;
    std::string folder = counter_folder(work + "/top_fails", {{500}, {800}, {1000}, skipping},
                                        {"500", "800", "1000", "1200"});
    Result result = run(tool + " " + folder);
    checker.succeeds(result, "skip at 1200 MHz");
    checker.figure(result, "pass_f500", 1, 0, "skip at 1200 MHz");
    checker.figure(result, "pass_f1000", 1, 0, "skip at 1200 MHz");
    checker.figure(result, "pass_f1200", 0, 0, "skip at 1200 MHz");
    checker.figure(result, "f_max_mhz", 1000, 1e-3, "skip at 1200 MHz");

    // MIDDLE FREQUENCY FAILS
    CounterRun stuck{800};
    stuck.stuck_bit = 2;
    folder = counter_folder(work + "/middle_fails", {{1000}, stuck, {500}}, {"1000", "800", "500"});
    result = run(tool + " " + folder);
    checker.figure(result, "pass_f800", 0, 0, "stuck bit at 800 MHz");
    checker.figure(result, "pass_f1000", 1, 0, "stuck bit at 800 MHz");
    checker.figure(result, "f_max_mhz", 500, 1e-3, "stuck bit at 800 MHz stops the passing range");

    // LOWEST FREQUENCY FAILS
    CounterRun slow_skip{500};
    slow_skip.skip_at = 70;
    folder = counter_folder(work + "/lowest_fails", {slow_skip, {800}}, {"500", "800"});
    result = run(tool + " " + folder);
    checker.succeeds(result, "skip at the lowest frequency");
    checker.absent(result, "f_max_mhz", "skip at the lowest frequency");
    checker.check(result.output.find("f_max_mhz not given") != std::string::npos,
                  "skip at the lowest frequency: the missing f_max_mhz is explained");

    // FREQUENCY FROM THE EDGES, NOT THE NAME
    // The file named 900 runs at 700 MHz, below the failing 800 MHz run.
    folder = counter_folder(work + "/misnamed", {{700}, stuck}, {"900", "800"});
    result = run(tool + " " + folder);
    checker.figure(result, "f_max_mhz", 700, 1e-3, "measured 700 MHz in a file named 900");

    // EDGE COUNT
    // 66 rising edges give 65 samples and the 64 steps judged, 65 edges one step fewer.
    CounterRun enough{600};
    enough.edges = 66;
    CounterRun short_run{650};
    short_run.edges = 65;
    folder = counter_folder(work + "/edge_count", {enough, short_run}, {"600", "650"});
    result = run(tool + " " + folder);
    checker.figure(result, "pass_f600", 1, 0, "66 edges are enough");
    checker.figure(result, "pass_f650", 0, 0, "65 edges are too few");
    checker.figure(result, "f_max_mhz", 600, 1e-3, "66 edges are enough");

    // A SKIP BEFORE THE JUDGED STEPS
    CounterRun early_skip{900};
    early_skip.skip_at = 5;
    folder = counter_folder(work + "/early_skip", {early_skip}, {"900"});
    result = run(tool + " " + folder);
    checker.figure(result, "pass_f900", 1, 0, "skip before the last 64 steps is not judged");

    // INPUTS THAT CANNOT BE READ
    checker.fails(run(tool + " " + work + "/absent"), "missing folder");
    fs::create_directories(work + "/empty");
    checker.fails(run(tool + " " + work + "/empty"), "folder without counter files");
    folder = counter_folder(work + "/garbled", {{500}}, {"500"});
    fs::copy_file(cases + "/wave_garbled.txt", folder + "/counter_f800.txt");
    checker.fails(run(tool + " " + folder), "garbled file");
    folder = counter_folder(work + "/truncated", {{500}}, {"500"});
    std::string text = read_text(folder + "/counter_f500.txt");
    text.resize(text.size() - 20);
    write_text(folder + "/counter_f500.txt", text);
    checker.fails(run(tool + " " + folder), "truncated file");
    folder = work + "/no_bits";
    fs::create_directories(folder);
    write_waveform(folder + "/counter_f500.txt", {"v(clk)"},
                   {regular_clock(5e-9, 2e-9, 0.5, 80, 30e-12, 0, 1.8, 0, 170e-9)}, 10e-12);
    checker.fails(run(tool + " " + folder), "file without Gray bits");

    return checker.finish();
}
