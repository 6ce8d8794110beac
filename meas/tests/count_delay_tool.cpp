#include "support.hpp"

#include <array>

using namespace measure;
using namespace support;

namespace {

struct Bus {
    double mhz = 800;
    double delay = 300e-12;  // ring edge to the bus change
    std::array<double, 5> extra{};  // added for each bit, g4 first
    std::size_t edges = 40;
    int skip_at = -1;        // edge after which the count jumps by 2
    int glitch_at = -1;      // edge after which bit 0 pulses for 50 ps
};

// A ring clock and a five-bit Gray count that changes a fixed delay after each rising edge.
void write_bus(const std::string& path, const Bus& bus) {
    const double period = 1e-6 / bus.mhz;
    const double first = 2e-9;
    const double end = first + (static_cast<double>(bus.edges) + 0.5) * period;
    const double edge = 30e-12;
    const Pwl clock = regular_clock(first, period, 0.5, bus.edges, edge, 0, 1.8, 0, end);

    std::vector<unsigned> counts{5};
    for (std::size_t k = 0; k < bus.edges; ++k)
        counts.push_back((counts.back() + (static_cast<int>(k) == bus.skip_at ? 2 : 1)) & 31u);

    std::vector<Pwl> bits;
    for (int bit = 4; bit >= 0; --bit) {
        const auto level = [&](unsigned count) { return ((count ^ (count >> 1)) >> bit) & 1u ? 1.8 : 0.0; };
        Pwl wave;
        wave.add(0, level(counts.front()));
        for (std::size_t k = 0; k < bus.edges; ++k) {
            const double t = first + static_cast<double>(k) * period + bus.delay + bus.extra[static_cast<std::size_t>(4 - bit)];
            const double before = level(counts[k]), after = level(counts[k + 1]);
            if (before != after) {
                wave.add(t - edge / 2, before);
                wave.add(t + edge / 2, after);
            } else if (bit == 0 && static_cast<int>(k) == bus.glitch_at) {
                wave.add(t - edge / 2, before);
                wave.add(t + edge / 2, 1.8 - before);
                wave.add(t + 50e-12 - edge / 2, 1.8 - before);
                wave.add(t + 50e-12 + edge / 2, before);
            }
        }
        wave.add(end, level(counts.back()));
        bits.push_back(wave);
    }
    std::vector<Pwl> columns{clock};
    columns.insert(columns.end(), bits.begin(), bits.end());
    write_waveform(path, {"v(clk_out)", "v(g4)", "v(g3)", "v(g2)", "v(g1)", "v(g0)"}, columns, 10e-12);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: count_delay_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/count_delay";
    const std::string work = argv[3];
    const std::string bus_columns = " 'v(clk_out)' 'v(g4)' 'v(g3)' 'v(g2)' 'v(g1)' 'v(g0)'";
    Checker checker("count_delay_tool");

    // KNOWN DELAYS
    for (const double delay : {300e-12, 900e-12}) {
        Bus bus;
        bus.delay = delay;
        const std::string path = work + "/delay.txt";
        write_bus(path, bus);
        const Result result = run(tool + " " + path + bus_columns + " --from 5n --to 40n");
        const std::string what = format_number(delay * 1e12) + " ps at 800 MHz";
        checker.succeeds(result, what);
        checker.figure(result, "count_delay_ps", delay * 1e12, 0.5, what);
        checker.figure(result, "count_delay_min_ps", delay * 1e12, 0.5, what);
        checker.figure(result, "count_delay_max_ps", delay * 1e12, 0.5, what);
        checker.figure(result, "ring_edges", 28, 0, what + ", rising edges from 5 to 40 ns");
    }

    // A DELAY FOR EACH BIT
    Bus skewed;
    skewed.extra = {40e-12, 30e-12, 20e-12, 10e-12, 0};
    write_bus(work + "/skewed.txt", skewed);
    const Result per_bit = run(tool + " " + work + "/skewed.txt" + bus_columns + " --from 5n --to 40n");
    checker.succeeds(per_bit, "a delay for each bit");
    for (int k = 0; k < 5; ++k)
        checker.figure(per_bit, "bit" + std::to_string(k + 1) + "_delay_ps", 340 - 10 * k, 0.5,
                       "a delay for each bit, in the order given");
    checker.figure(per_bit, "count_delay_min_ps", 300, 0.5, "a delay for each bit");
    checker.figure(per_bit, "count_delay_max_ps", 340, 0.5, "a delay for each bit");

    // BUS FAULTS
    Bus skipping;
    skipping.skip_at = 20;
    write_bus(work + "/skip.txt", skipping);
    checker.fails(run(tool + " " + work + "/skip.txt" + bus_columns + " --from 5n --to 40n"),
                  "two bits change on one ring edge");
    Bus glitching;
    glitching.glitch_at = 20;
    write_bus(work + "/glitch.txt", glitching);
    checker.fails(run(tool + " " + work + "/glitch.txt" + bus_columns + " --from 5n --to 40n"),
                  "a glitch on the bus");
    Bus bus;
    write_bus(work + "/bus.txt", bus);
    const Result clean = run(tool + " " + work + "/bus.txt" + bus_columns + " --from 5n --to 40n");
    checker.figure(clean, "count_delay_ps", 300, 0.5, "the same bus without faults");

    // INPUTS THAT CANNOT BE MEASURED
    checker.fails(run(tool + " " + work + "/missing.txt" + bus_columns + " --from 5n --to 40n"), "missing file");
    checker.fails(run(tool + " " + work + "/bus.txt 'v(clk_out)' 'v(g4)' 'v(nope)' --from 5n --to 40n"), "unknown column");
    checker.fails(run(tool + " " + work + "/bus.txt" + bus_columns), "no window");
    checker.fails(run(tool + " " + work + "/bus.txt" + bus_columns + " --from 40n --to 5n"), "window ends before it starts");
    checker.fails(run(tool + " " + work + "/bus.txt" + bus_columns + " --from 5n --to 6n"), "too few ring edges");
    return checker.finish();
}
