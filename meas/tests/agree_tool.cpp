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

void write_times(const std::string& path, const std::vector<double>& times) {
    std::ostringstream text;
    char line[32];
    for (double t : times) {
        std::snprintf(line, sizeof line, "%.15e\n", t);
        text << line;
    }
    write_text(path, text.str());
}

// The model's ring and reference edges, as NAME_ring.txt and NAME_reference.txt.
std::string write_model(const std::string& name, const Trajectory& error, double offset_cycles = 0,
                        double reference_shift = 0, long extra_ring_edges = 0) {
    std::vector<double> reference;
    for (double t : reference_edges()) reference.push_back(t + reference_shift);
    auto ring = ring_edges(error, offset_cycles);
    for (long i = 0; i < extra_ring_edges; ++i) ring.insert(ring.begin(), ring.front() - 1.25e-9);
    write_times(name + "_ring.txt", ring);
    write_times(name + "_reference.txt", reference);
    return name + "_ring.txt " + name + "_reference.txt";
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
    std::string model = write_model(work + "/same", deck);
    Result result = agree(model);
    checker.succeeds(result, "same run");
    checker.figure(result, "agree_pct", 0, 1e-6, "same run");
    checker.figure(result, "peak_cycles", peak, 5e-3, "same run");
    checker.figure(result, "compared_edges", cycles, 0, "same run");

    // OFFSET BY 0.1 CYCLE
    model = write_model(work + "/offset", deck, 0.1);
    result = agree(model);
    checker.figure(result, "agree_pct", 100 * 0.1 / peak, 0.05, "ring edges 0.1 cycle late");
    checker.figure(result, "gap_cycles", 0.1, 2e-3, "ring edges 0.1 cycle late");
    model = write_model(work + "/early", deck, -0.1);
    checker.figure(agree(model), "agree_pct", 100 * 0.1 / peak, 0.05, "ring edges 0.1 cycle early");

    // WHOLE CYCLES OF NUMBERING
    model = write_model(work + "/numbered", deck, 0, 0, 3);
    checker.figure(agree(model), "gap_cycles", 0, 1e-9, "model ring with three more early edges");

    // SCALED AND SWAPPED RESPONSES
    // Both runs start at zero, so a scaled model differs by the scale's excess on the deck's
    // largest excursion.
    model = write_model(work + "/ninety", [&](long k) { return 0.9 * deck(k); });
    checker.figure(agree(model), "agree_pct", 100 * 0.1 * largest(deck) / peak, 0.05, "model at 0.9 of the deck");
    model = write_model(work + "/double", [&](long k) { return 2 * deck(k); });
    checker.figure(agree(model), "agree_pct", 100 * largest(deck) / peak, 0.05, "model at twice the deck");
    model = write_model(work + "/swapped", [&](long k) { return -deck(k); });
    checker.figure(agree(model), "agree_pct", 100 * 2 * largest(deck) / peak, 0.05, "model of the opposite sign");

    // LARGEST GAP, EITHER ORDER
    // Smooth bumps on the model's trajectory, peaking at cycles 5 and 30.
    const auto bumps = [&](double early, double late) {
        return [=](long k) {
            const auto bump = [k](long at) { return std::exp(-std::pow((k - at) / 3.0, 2)); };
            return deck(k) + early * bump(5) + late * bump(30);
        };
    };
    model = write_model(work + "/late_bump", bumps(0.2, 0.3));
    result = agree(model);
    checker.figure(result, "agree_pct", 100 * 0.3 / peak, 0.05, "bumps 0.2 then 0.3");
    checker.figure(result, "gap_at_ns", (first_reference + 30 * reference_period) * 1e9, 1e-6,
                   "bumps 0.2 then 0.3");
    model = write_model(work + "/early_bump", bumps(0.3, 0.2));
    result = agree(model);
    checker.figure(result, "agree_pct", 100 * 0.3 / peak, 0.05, "bumps 0.3 then 0.2");
    checker.figure(result, "gap_at_ns", (first_reference + 5 * reference_period) * 1e9, 1e-6,
                   "bumps 0.3 then 0.2");

    // COMPARISON FROM A LATER EDGE
    model = work + "/same_ring.txt " + work + "/same_reference.txt";
    result = agree(model, " --from 200n");
    checker.figure(result, "compared_edges", cycles - 10, 0, "from the edge at 210 ns");

    // INPUTS THAT CANNOT BE MEASURED
    const std::string same_ring = work + "/same_ring.txt";
    const std::string same_reference = work + "/same_reference.txt";
    checker.fails(agree(work + "/absent.txt " + same_reference), "missing model ring file");
    checker.fails(agree(same_ring), "model reference file not given");
    checker.fails(run(tool + " " + wave + " " + model), "missing ratio");
    checker.fails(run(tool + " " + work + "/absent/loop.txt " + model + " --ratio 16"),
                  "missing deck waveform");
    checker.fails(agree(same_reference + " " + same_ring), "model files swapped");
    checker.fails(agree(write_model(work + "/shifted", deck, 0, reference_period / 2)),
                  "model reference half a period off");

    const std::string text = read_text(same_ring);
    const auto garbled = [&](const std::string& name, const std::string& changed) {
        write_text(work + "/" + name, changed);
        return agree(work + "/" + name + " " + same_reference);
    };
    std::string changed = text;
    changed.replace(changed.find('\n') + 1, 1, "x");
    checker.fails(garbled("bad_number.txt", changed), "time that is not a number");
    changed = text;
    changed.insert(changed.find('\n'), " 1.8");
    checker.fails(garbled("two_fields.txt", changed), "line with two fields");
    checker.fails(garbled("truncated.txt", text.substr(0, text.size() - 5)), "model file cut off");
    checker.fails(garbled("empty.txt", ""), "empty model file");
    const std::string first_line = text.substr(0, text.find('\n') + 1);
    checker.fails(garbled("repeated.txt", first_line + text), "edge times that do not increase");

    const std::string reference_text = read_text(same_reference);
    std::size_t cut_at = 0;
    for (int line = 0; line < 10; ++line) cut_at = reference_text.find('\n', cut_at) + 1;
    write_text(work + "/ten_reference.txt", reference_text.substr(0, cut_at));
    checker.fails(agree(same_ring + " " + work + "/ten_reference.txt"),
                  "model with 10 reference edges");

    const std::string cut = work + "/cut";
    fs::create_directories(cut);
    const std::string deck_text = read_text(wave);
    write_text(cut + "/loop.txt", deck_text.substr(0, deck_text.size() / 2));
    checker.fails(run(tool + " " + cut + "/loop.txt " + model + " --ratio 16"),
                  "deck waveform cut off");

    const std::string flat = write_model(work + "/flat", [](long) { return 0.0; });
    write_deck(work + "/flat", [](long) { return 0.0; });
    checker.fails(run(tool + " " + work + "/flat/loop.txt " + flat + " --ratio 16"),
                  "deck with no phase response");

    return checker.finish();
}
