#include "support.hpp"

#include <filesystem>
#include <functional>

using namespace measure;
using namespace support;
namespace fs = std::filesystem;

namespace {

constexpr double ratio = 16;
constexpr double reference_period = 20e-9;
constexpr double first_reference = 10e-9;
constexpr long cycles = 40;
constexpr double start_phase = 0.3;  // ring cycles past an edge at the first reference edge

using Trajectory = std::function<double(long)>;

// Phase error of the loop run's shape, falling to 4 cycles behind at cycle 5 and pulled back
// towards zero. It is smooth, so interpolating the ring phase between ring edges misses it by
// under 2e-3 cycles.
double loop_shape(long k) {
    const double x = static_cast<double>(k) / 5;
    return -4 * x * std::exp(1 - x);
}

double largest(const Trajectory& error) {
    double value = 0;
    for (long k = 0; k < cycles; ++k) value = std::max(value, std::fabs(error(k)));
    return value;
}

double settled_of(const Trajectory& error) {
    double sum = 0;
    for (long k = cycles - 8; k < cycles; ++k) sum += error(k);
    return sum / 8;
}

double peak_of(const Trajectory& error) {
    const double settled = settled_of(error);
    double peak = 0;
    for (long k = 0; k < cycles; ++k) peak = std::max(peak, std::fabs(error(k) - settled));
    return peak;
}

std::vector<double> reference_edges() {
    return regular(first_reference, reference_period, cycles + 1);
}

// Ring rising edges whose phase at reference edge k is N k + error(k) + start_phase, linear
// between reference edges, with one edge before the first reference edge.
std::vector<double> ring_edges(const Trajectory& error, double offset_cycles = 0) {
    const auto reference = reference_edges();
    std::vector<double> phase;
    for (long k = 0; k <= cycles; ++k)
        phase.push_back(ratio * static_cast<double>(k) + error(k) + start_phase - offset_cycles);
    std::vector<double> edges;
    std::size_t k = 0;
    for (double j = std::floor(phase.front()); j < phase.back(); ++j) {
        while (k + 2 < phase.size() && j >= phase[k + 1]) ++k;
        edges.push_back(reference[k] + (j - phase[k]) / (phase[k + 1] - phase[k]) * reference_period);
    }
    return edges;
}

void write_deck(const std::string& directory, const Trajectory& error) {
    fs::create_directories(directory);
    const auto reference = reference_edges();
    const double end = reference.back() + 15e-9;
    std::vector<double> reference_falling;
    for (double t : reference) reference_falling.push_back(t + reference_period / 2);
    const auto rising = ring_edges(error);
    std::vector<double> falling;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) falling.push_back(0.5 * (rising[k] + rising[k + 1]));
    write_waveform(directory + "/loop.txt", {"v(ref_clk)", "v(clk_out)"},
                   {clock_wave(reference, reference_falling, 200e-12, 0, 1.8, 0, end),
                    clock_wave(rising, falling, 40e-12, 0, 1.8, 0, end)},
                   1e-9);
}

void write_model(const std::string& path, const Trajectory& error, double offset_cycles = 0,
                 double reference_shift = 0, long extra_ring_edges = 0) {
    std::ostringstream text;
    text << "signal time\n";
    char line[64];
    for (double t : reference_edges()) {
        std::snprintf(line, sizeof line, "ref %.15e\n", t + reference_shift);
        text << line;
    }
    auto ring = ring_edges(error, offset_cycles);
    for (long i = 0; i < extra_ring_edges; ++i) ring.insert(ring.begin(), ring.front() - 1.25e-9);
    for (double t : ring) {
        std::snprintf(line, sizeof line, "ring %.15e\n", t);
        text << line;
    }
    write_text(path, text.str());
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: agree_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/agree_figures";
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("agree_tool");

    const Trajectory deck = loop_shape;
    const double peak = peak_of(deck);
    const std::string folder = work + "/deck";
    write_deck(folder, deck);
    const std::string wave = folder + "/loop.txt";
    const auto agree = [&](const std::string& model, const std::string& extra = "") {
        return run(tool + " " + wave + " " + model + " --ratio 16" + extra);
    };

    // SAME RUN
    std::string model = work + "/same.txt";
    write_model(model, deck);
    Result result = agree(model);
    checker.succeeds(result, "same run");
    checker.figure(result, "agree_pct", 0, 1e-6, "same run");
    checker.figure(result, "peak_cycles", peak, 5e-3, "same run");
    checker.figure(result, "compared_edges", cycles, 0, "same run");

    // OFFSET BY 0.1 CYCLE
    model = work + "/offset.txt";
    write_model(model, deck, 0.1);
    result = agree(model);
    checker.figure(result, "agree_pct", 100 * 0.1 / peak, 0.05, "ring edges 0.1 cycle late");
    checker.figure(result, "gap_cycles", 0.1, 2e-3, "ring edges 0.1 cycle late");
    model = work + "/early.txt";
    write_model(model, deck, -0.1);
    checker.figure(agree(model), "agree_pct", 100 * 0.1 / peak, 0.05, "ring edges 0.1 cycle early");

    // WHOLE CYCLES OF NUMBERING
    model = work + "/numbered.txt";
    write_model(model, deck, 0, 0, 3);
    checker.figure(agree(model), "gap_cycles", 0, 1e-9, "model ring with three more early edges");

    // SCALED AND SWAPPED RESPONSES
    // Both runs start at zero, so a scaled model differs by the scale's excess on the deck's
    // largest excursion.
    model = work + "/ninety.txt";
    write_model(model, [&](long k) { return 0.9 * deck(k); });
    checker.figure(agree(model), "agree_pct", 100 * 0.1 * largest(deck) / peak, 0.05, "model at 0.9 of the deck");
    model = work + "/double.txt";
    write_model(model, [&](long k) { return 2 * deck(k); });
    checker.figure(agree(model), "agree_pct", 100 * largest(deck) / peak, 0.05, "model at twice the deck");
    model = work + "/swapped.txt";
    write_model(model, [&](long k) { return -deck(k); });
    checker.figure(agree(model), "agree_pct", 100 * 2 * largest(deck) / peak, 0.05, "model of the opposite sign");

    // LARGEST GAP, EITHER ORDER
    // Smooth bumps on the model's trajectory, peaking at cycles 5 and 30.
    const auto bumps = [&](double early, double late) {
        return [=](long k) {
            const auto bump = [k](long at) { return std::exp(-std::pow((k - at) / 3.0, 2)); };
            return deck(k) + early * bump(5) + late * bump(30);
        };
    };
    model = work + "/late_bump.txt";
    write_model(model, bumps(0.2, 0.3));
    result = agree(model);
    checker.figure(result, "agree_pct", 100 * 0.3 / peak, 0.05, "bumps 0.2 then 0.3");
    checker.figure(result, "gap_at_ns", (first_reference + 30 * reference_period) * 1e9, 1e-6,
                   "bumps 0.2 then 0.3");
    model = work + "/early_bump.txt";
    write_model(model, bumps(0.3, 0.2));
    result = agree(model);
    checker.figure(result, "agree_pct", 100 * 0.3 / peak, 0.05, "bumps 0.3 then 0.2");
    checker.figure(result, "gap_at_ns", (first_reference + 5 * reference_period) * 1e9, 1e-6,
                   "bumps 0.3 then 0.2");

    // COMPARISON FROM A LATER EDGE
    model = work + "/same.txt";
    result = agree(model, " --from 200n");
    checker.figure(result, "compared_edges", cycles - 10, 0, "from the edge at 210 ns");

    // INPUTS THAT CANNOT BE MEASURED
    checker.fails(agree(work + "/absent.txt"), "missing model file");
    checker.fails(run(tool + " " + wave + " " + work + "/same.txt"), "missing ratio");
    checker.fails(run(tool + " " + work + "/absent/loop.txt " + work + "/same.txt --ratio 16"),
                  "missing deck waveform");
    model = work + "/shifted.txt";
    write_model(model, deck, 0, reference_period / 2);
    checker.fails(agree(model), "model reference half a period off");

    std::string text = read_text(work + "/same.txt");
    model = work + "/garbled.txt";
    std::string garbled = text;
    garbled.replace(garbled.find("ring "), 5, "rung ");
    write_text(model, garbled);
    checker.fails(agree(model), "unknown signal name");
    model = work + "/bad_number.txt";
    garbled = text;
    garbled.replace(garbled.find("ref ") + 4, 1, "x");
    write_text(model, garbled);
    checker.fails(agree(model), "time that is not a number");
    model = work + "/truncated.txt";
    write_text(model, text.substr(0, text.size() - 5));
    checker.fails(agree(model), "model file cut off");
    model = work + "/no_header.txt";
    write_text(model, text.substr(text.find('\n') + 1));
    checker.fails(agree(model), "model file without its header");
    model = work + "/short.txt";
    {
        std::istringstream lines(text);
        std::ostringstream kept;
        std::string line;
        int references = 0;
        while (std::getline(lines, line))
            if (line.rfind("ref ", 0) != 0 || ++references <= 10) kept << line << "\n";
        write_text(model, kept.str());
    }
    checker.fails(agree(model), "model with 10 reference edges");

    const std::string cut = work + "/cut";
    fs::create_directories(cut);
    const std::string deck_text = read_text(wave);
    write_text(cut + "/loop.txt", deck_text.substr(0, deck_text.size() / 2));
    checker.fails(run(tool + " " + cut + "/loop.txt " + work + "/same.txt --ratio 16"),
                  "deck waveform cut off");

    model = work + "/flat.txt";
    write_model(model, [](long) { return 0.0; });
    write_deck(work + "/flat", [](long) { return 0.0; });
    checker.fails(run(tool + " " + work + "/flat/loop.txt " + model + " --ratio 16"),
                  "deck with no phase response");

    return checker.finish();
}
