#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

using namespace measure;

namespace {

constexpr std::size_t least_edges = 16;  // reference edges compared
constexpr std::size_t settled_edges = 8;  // last edges that set the settled phase
constexpr double least_peak = 0.5;        // ring cycles

struct Edges {
    std::vector<double> reference;
    std::vector<double> ring;
};

// MODEL EDGES
// One rising-edge time a line, in seconds, as the model writes its ring and reference edges.
std::vector<double> read_edge_times(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Error(path + ": cannot open");
    const std::string text{std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
    if (text.empty()) throw Error(path + ": empty file");
    if (text.back() != '\n') throw Error(path + ": last line has no newline (file cut off)");

    std::istringstream lines(text);
    std::string line;
    std::vector<double> times;
    for (std::size_t number = 1; std::getline(lines, line); ++number) {
        std::istringstream fields(line);
        std::string time, extra;
        if (!(fields >> time) || (fields >> extra))
            throw Error(path + ":" + std::to_string(number) + ": expected one time");
        times.push_back(parse_number(time));
        if (times.size() > 1 && !(times.back() > times[times.size() - 2]))
            throw Error(path + ":" + std::to_string(number) + ": edge times do not increase");
    }
    if (times.size() < 2) throw Error(path + ": fewer than 2 edges");
    return times;
}

Edges waveform_edges(const std::string& path) {
    const Waveform waveform = read_waveform(path);
    const Trace reference = trace(waveform, "v(ref_clk)");
    const Trace ring = trace(waveform, "v(clk_out)");
    return {edges(reference, midpoint(reference, whole(reference)), Edge::rising, whole(reference)),
            edges(ring, midpoint(ring, whole(ring)), Edge::rising, whole(ring))};
}

// PHASE ERROR
// Ring cycles ahead of N per reference cycle at each reference edge, from the ring phase
// interpolated between its edges.
std::vector<double> phase_error(const Phase& ring, const std::vector<double>& reference, double ratio) {
    std::vector<double> error;
    for (std::size_t k = 0; k < reference.size(); ++k)
        error.push_back(ring.at(reference[k]) - ratio * static_cast<double>(k));
    return error;
}

void agree_figures(const std::vector<std::string>& args, std::ostream& out) {
    std::vector<std::string> files;
    double ratio = 0, from = -1;
    bool have_ratio = false;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--ratio" || args[i] == "--from") {
            if (i + 1 == args.size()) throw Error(args[i] + " needs a value");
            (args[i] == "--ratio" ? ratio : from) = parse_number(args[i + 1]);
            have_ratio = have_ratio || args[i] == "--ratio";
            ++i;
        } else if (args[i].rfind("--", 0) == 0) {
            throw Error("unknown option " + args[i]);
        } else {
            files.push_back(args[i]);
        }
    }
    if (files.size() != 3 || !have_ratio)
        throw Error(
            "usage: agree_figures LOOP_WAVEFORM MODEL_RING MODEL_REFERENCE --ratio N [--from T]");
    if (!(ratio > 0)) throw Error("the ratio must be positive");

    const Edges transistor = waveform_edges(files[0]);
    const Edges model{read_edge_times(files[2]), read_edge_times(files[1])};
    if (transistor.reference.size() < 2 || transistor.ring.size() < 2)
        throw Error(files[0] + ": fewer than 2 reference or ring edges");
    const Phase transistor_ring(transistor.ring);
    const Phase model_ring(model.ring);

    // PAIRED REFERENCE EDGES
    // The model replays the deck's reference, so its edges pair with the deck's one for one
    // from the first deck edge at or after --from that both rings cover.
    const double period = (transistor.reference.back() - transistor.reference.front()) /
                          static_cast<double>(transistor.reference.size() - 1);
    const auto covered = [](const Phase& ring, double t) { return t >= ring.first() && t <= ring.last(); };
    std::size_t first = 0;
    while (first < transistor.reference.size() &&
           (transistor.reference[first] < from || !covered(transistor_ring, transistor.reference[first])))
        ++first;
    if (first == transistor.reference.size()) throw Error("no reference edge of the deck to compare from");
    const auto match = std::min_element(model.reference.begin(), model.reference.end(), [&](double a, double b) {
        return std::fabs(a - transistor.reference[first]) < std::fabs(b - transistor.reference[first]);
    });
    if (std::fabs(*match - transistor.reference[first]) > period / 4)
        throw Error("the model has no reference edge within a quarter period of the deck's at " +
                    format_number(transistor.reference[first] * 1e9) + " ns");

    std::vector<double> deck_times, model_times;
    for (std::size_t k = first, j = static_cast<std::size_t>(match - model.reference.begin());
         k < transistor.reference.size() && j < model.reference.size(); ++k, ++j) {
        const double t = transistor.reference[k], u = model.reference[j];
        if (!covered(transistor_ring, t) || !covered(model_ring, u)) break;
        if (std::fabs(u - t) > period / 4)
            throw Error("reference edge " + std::to_string(k - first) + " of the model is " +
                        format_number((u - t) * 1e9) + " ns from the deck's");
        deck_times.push_back(t);
        model_times.push_back(u);
    }
    if (deck_times.size() < least_edges)
        throw Error(std::to_string(deck_times.size()) + " reference edges in common, at least " +
                    std::to_string(least_edges) + " are needed");

    // TRAJECTORIES
    // Edge numbering differs between the runs by whole cycles only, so the model's trajectory
    // moves by the whole number that brings its first point nearest the deck's.
    const auto deck = phase_error(transistor_ring, deck_times, ratio);
    auto modelled = phase_error(model_ring, model_times, ratio);
    const double shift = std::round(deck.front() - modelled.front());
    for (double& value : modelled) value += shift;

    double settled = 0;
    for (std::size_t k = deck.size() - settled_edges; k < deck.size(); ++k) settled += deck[k];
    settled /= settled_edges;

    double peak = 0, gap = 0;
    std::size_t gap_at = 0;
    for (std::size_t k = 0; k < deck.size(); ++k) {
        peak = std::max(peak, std::fabs(deck[k] - settled));
        if (std::fabs(modelled[k] - deck[k]) > gap) {
            gap = std::fabs(modelled[k] - deck[k]);
            gap_at = k;
        }
    }
    if (peak < least_peak)
        throw Error("the deck's phase error peaks at " + format_number(peak) + " cycles, under " +
                    format_number(least_peak) + ", so there is no response to compare");

    print_figure(out, "agree_pct", 100 * gap / peak);
    print_figure(out, "peak_cycles", peak);
    print_figure(out, "gap_cycles", gap);
    print_figure(out, "gap_at_ns", deck_times[gap_at] * 1e9);
    print_figure(out, "compared_edges", static_cast<double>(deck.size()));
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("agree_figures", argc, argv, agree_figures);
}
