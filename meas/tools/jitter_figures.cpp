#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <numeric>
#include <sstream>

using namespace measure;

namespace {

constexpr double pi = 3.14159265358979323846;

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> found;
    std::string word;
    while (stream >> word) found.push_back(word);
    return found;
}

std::vector<std::vector<std::string>> read_rows(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");
    std::vector<std::vector<std::string>> rows;
    std::string line;
    while (std::getline(file, line)) {
        auto fields = words(line);
        if (!fields.empty()) rows.push_back(fields);
    }
    if (rows.empty()) throw Error(path + ": empty file");
    return rows;
}

// Rows of numbers under one header line.
std::vector<std::vector<double>> read_table(const std::string& path, std::size_t columns) {
    const auto rows = read_rows(path);
    std::vector<std::vector<double>> table;
    for (std::size_t r = 1; r < rows.size(); ++r) {
        if (rows[r].size() != columns)
            throw Error(path + ": row " + std::to_string(r + 1) + " has " + std::to_string(rows[r].size()) +
                        " fields, expected " + std::to_string(columns));
        std::vector<double> values;
        for (const auto& field : rows[r]) values.push_back(parse_number(field));
        table.push_back(values);
    }
    if (table.empty()) throw Error(path + ": no rows under the header");
    return table;
}

std::vector<double> rising_edges(const Waveform& waveform, const std::string& column, double level) {
    const Trace clock = trace(waveform, column);
    return edges(clock, level, Edge::rising, whole(clock));
}

// Phase of t within the cycle of the reference edges that holds it, 0 to 1.
double phase_in(const std::vector<double>& reference, double t) {
    const auto upper = std::upper_bound(reference.begin(), reference.end(), t);
    if (upper == reference.begin() || upper == reference.end())
        throw Error("time " + format_number(t) + " s lies outside the reference edges");
    const double before = *(upper - 1);
    return (t - before) / (*upper - before);
}

// IMPULSE SENSITIVITY
// Shift of the kicked run's edges against the reference run's, read on the two edges just before
// each kick and just before the next one.

void isf(const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 5) throw Error("usage: jitter_figures isf REFERENCE KICKED COLUMN KICKS CHARGE");
    const Waveform reference = read_waveform(args[0]);
    const Waveform kicked = read_waveform(args[1]);
    const double charge = parse_number(args[4]);
    if (!(charge > 0)) throw Error("the kick charge must be positive");

    std::vector<double> kicks;
    for (const auto& row : read_rows(args[3])) {
        if (row.size() != 1) throw Error(args[3] + ": one time a line");
        kicks.push_back(parse_number(row[0]));
    }
    if (kicks.size() < 3) throw Error(args[3] + ": needs at least two kicks and the end of the last");
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (!(kicks[k] > kicks[k - 1])) throw Error(args[3] + ": kick times must increase");

    const Trace reference_clock = trace(reference, args[2]);
    const double level = midpoint(reference_clock, whole(reference_clock));
    const auto reference_edges = rising_edges(reference, args[2], level);
    const auto kicked_edges = rising_edges(kicked, args[2], level);
    if (reference_edges.size() < 4) throw Error(args[0] + ": fewer than 4 rising edges");
    const double period = mean_period(reference_edges);
    if (kicked.end() < kicks.back()) throw Error(args[1] + ": the run ends before the last kick has settled");

    auto shift_at = [&](double edge) {
        const auto nearest = std::min_element(kicked_edges.begin(), kicked_edges.end(),
                                              [&](double a, double b) { return std::fabs(a - edge) < std::fabs(b - edge); });
        if (nearest == kicked_edges.end() || std::fabs(*nearest - edge) > 0.25 * period)
            throw Error("no kicked edge within a quarter period of the reference edge at " + format_number(edge) + " s");
        return *nearest - edge;
    };
    // Mean shift over the two reference edges before t, which must follow after.
    auto shift_before = [&](double t, double after) {
        const double guard = 0.02 * period;
        const auto upper = std::lower_bound(reference_edges.begin(), reference_edges.end(), t - guard);
        if (upper - reference_edges.begin() < 2) throw Error("fewer than two edges before " + format_number(t) + " s");
        const double first = *(upper - 2), second = *(upper - 1);
        if (!(first > after)) throw Error("fewer than two edges between " + format_number(after) + " s and " + format_number(t) + " s");
        return 0.5 * (shift_at(first) + shift_at(second));
    };

    std::vector<std::pair<double, double>> rows;
    double previous = reference_edges.front();
    for (std::size_t k = 0; k + 1 < kicks.size(); ++k) {
        const double before = shift_before(kicks[k], previous);
        const double after = shift_before(kicks[k + 1], kicks[k] + period);
        rows.push_back({phase_in(reference_edges, kicks[k]), (after - before) / charge});
        previous = kicks[k];
    }
    std::sort(rows.begin(), rows.end());
    out << "phase h_s_per_c\n";
    for (const auto& [phase, h] : rows) out << format_number(phase) << " " << format_number(h) << "\n";
}

// BIAS POINTS
// Every column of the reference run at COUNT even instants of the last full cycle before BEFORE.

void snapshots(const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 4) throw Error("usage: jitter_figures snapshots REFERENCE COLUMN COUNT BEFORE");
    const Waveform reference = read_waveform(args[0]);
    const double count = parse_number(args[2]);
    const double before = parse_number(args[3]);
    if (!(count >= 4) || count != std::floor(count)) throw Error("the count must be a whole number of 4 or more");
    const Trace clock = trace(reference, args[1]);
    auto rising = edges(clock, midpoint(clock, whole(clock)), Edge::rising, whole(clock));
    rising.erase(std::upper_bound(rising.begin(), rising.end(), before), rising.end());
    if (rising.size() < 2) throw Error(args[0] + ": no full cycle before " + format_number(before) + " s");
    const double start = rising[rising.size() - 2], end = rising.back();

    out << "phase";
    for (std::size_t c = 1; c < reference.names.size(); ++c) out << " " << reference.names[c];
    out << "\n";
    for (int i = 0; i < static_cast<int>(count); ++i) {
        const double phase = i / count;
        out << format_number(phase);
        for (std::size_t c = 1; c < reference.names.size(); ++c)
            out << " " << format_number(trace_at(reference, c).at(start + phase * (end - start)));
        out << "\n";
    }
}

// NOISE FILES

// An ASCII raw file of ngspice's noise spectra: vector name to its values by frequency.
struct Spectra {
    std::vector<double> frequency;
    std::map<std::string, std::vector<double>> vectors;
};

Spectra read_spectra(const std::string& path) {
    const auto rows = read_rows(path);
    std::size_t variables = 0, points = 0, r = 0;
    bool spectral = false;
    for (; r < rows.size() && rows[r][0] != "Variables:"; ++r) {
        const auto& row = rows[r];
        if (row[0] == "Plotname:") spectral = row.size() >= 2 && row[1] == "Noise" && row.back() == "Curves";
        if (row.size() == 3 && row[0] == "No." && row[1] == "Variables:") variables = static_cast<std::size_t>(parse_number(row[2]));
        if (row.size() == 3 && row[0] == "No." && row[1] == "Points:") points = static_cast<std::size_t>(parse_number(row[2]));
    }
    if (!spectral) throw Error(path + ": not a plot of noise spectral density curves");
    if (variables < 2 || points < 1 || r == rows.size()) throw Error(path + ": no variables or points");
    std::vector<std::string> names;
    for (++r; r < rows.size() && rows[r][0] != "Values:"; ++r) names.push_back(rows[r].at(1));
    if (names.size() != variables || names[0] != "frequency") throw Error(path + ": variable list does not match its count");
    if (r == rows.size()) throw Error(path + ": no values");
    std::vector<double> values;
    for (++r; r < rows.size(); ++r) values.push_back(parse_number(rows[r].back()));
    if (values.size() != variables * points) throw Error(path + ": " + std::to_string(values.size()) + " values, expected " + std::to_string(variables * points));
    Spectra spectra;
    for (std::size_t p = 0; p < points; ++p) {
        spectra.frequency.push_back(values[p * variables]);
        for (std::size_t v = 1; v < variables; ++v) spectra.vectors[names[v]].push_back(values[p * variables + v]);
    }
    return spectra;
}

// White (thermal) and flicker current noise of one device, in A^2/Hz, at each frequency of the file.
struct DeviceNoise {
    std::vector<double> white;
    std::vector<double> flicker;
};

DeviceNoise device_noise(const Spectra& spectra, const std::string& device, const std::string& path) {
    DeviceNoise noise{std::vector<double>(spectra.frequency.size(), 0), std::vector<double>(spectra.frequency.size(), 0)};
    bool found = false;
    for (const auto& [name, values] : spectra.vectors) {
        std::vector<std::string> parts;
        std::stringstream stream(name);
        std::string part;
        while (std::getline(stream, part, '.')) parts.push_back(part);
        bool flicker = false, white = false;
        if (parts.size() == 5 && parts[0] == "onoise" && parts[1] == "m" && parts[2] == device) {
            flicker = parts[4] == "1overf";
            white = !flicker;
        } else if (parts.size() == 3 && parts[0] == "onoise_r" && parts[1] == device) {
            const auto ends = [&](const std::string& tail) {
                return parts[2].size() > tail.size() && parts[2].compare(parts[2].size() - tail.size(), tail.size(), tail) == 0;
            };
            flicker = ends("_1overf");
            white = ends("_thermal");
        }
        if (parts.size() >= 2 && ((parts[0] == "onoise" && parts.size() >= 3 && parts[2] == device) || (parts[0] == "onoise_r" && parts[1] == device)))
            found = true;
        for (std::size_t f = 0; f < values.size(); ++f) {
            if (flicker) noise.flicker[f] += values[f] * values[f];
            if (white) noise.white[f] += values[f] * values[f];
        }
    }
    if (!found) throw Error(path + ": no noise of device " + device);
    return noise;
}

// Sensitivity of one node over the cycle, linear between kicks and periodic.
class Sensitivity {
public:
    Sensitivity() = default;
    explicit Sensitivity(const std::string& path) {
        for (const auto& row : read_table(path, 2)) points_.push_back({row[0], row[1]});
        std::sort(points_.begin(), points_.end());
        if (points_.size() < 4) throw Error(path + ": fewer than 4 kicks");
        for (const auto& point : points_)
            if (point.first < 0 || point.first >= 1) throw Error(path + ": a phase lies outside 0 to 1");
    }

    double at(double phase) const {
        if (points_.empty()) return 0;
        phase -= std::floor(phase);
        const auto upper = std::upper_bound(points_.begin(), points_.end(), std::make_pair(phase, -1e300));
        const auto& next = upper == points_.end() ? points_.front() : *upper;
        const auto& last = upper == points_.begin() ? points_.back() : *(upper - 1);
        double span = next.first - last.first;
        double into = phase - last.first;
        if (span <= 0) span += 1;
        if (into < 0) into += 1;
        return last.second + (next.second - last.second) * into / span;
    }

    const std::vector<std::pair<double, double>>& points() const { return points_; }

private:
    std::vector<std::pair<double, double>> points_;
};

double sinc_squared(double x) { return x == 0 ? 1 : std::pow(std::sin(x) / x, 2); }

// Period variance of a fractional-frequency noise with one-sided density density(f), from low to
// a hundred times f0, in s^2.
template <typename Density>
double period_variance(const Density& density, double f0, double low, double high) {
    const double period = 1 / f0;
    const int steps = 4000;
    const double ratio = std::log(high / low) / steps;
    double sum = 0;
    for (int i = 0; i < steps; ++i) {
        const double f = low * std::exp((i + 0.5) * ratio);
        sum += density(f) * sinc_squared(pi * f * period) * f * ratio;
    }
    return period * period * sum;
}

// COMBINATION
// Each device's current noise at each bias point meets the difference of the sensitivities of the
// two nodes it connects. White noise adds in power over the cycle, flicker in amplitude, because
// the flicker of one device is the same at every instant of a cycle.

struct Source {
    std::string group;
    std::string drain;
    std::string source;
    std::vector<double> white;     // A^2/Hz at each bias point
    std::vector<double> flicker;   // A^2/Hz at the first frequency
    std::vector<double> flicker2;  // A^2/Hz at the second
};

void combine(const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 1 && args.size() != 2) throw Error("usage: jitter_figures combine SETUP [PLOT]");
    double f0 = 0, gain = 0, low = 1e3;
    std::map<std::string, Sensitivity> nodes;
    std::vector<std::pair<std::string, Source>> sources;
    std::vector<std::pair<double, std::string>> points;
    std::string vg_path, half_node, half_path;
    for (const auto& row : read_rows(args[0])) {
        const std::string& key = row[0];
        const auto need = [&](std::size_t n) {
            if (row.size() != n) throw Error(args[0] + ": line '" + key + "' needs " + std::to_string(n - 1) + " fields");
        };
        if (key == "f0") need(2), f0 = parse_number(row[1]);
        else if (key == "gain") need(2), gain = parse_number(row[1]);
        else if (key == "low") need(2), low = parse_number(row[1]);
        else if (key == "isf") need(3), nodes[row[1]] = Sensitivity(row[2]);
        else if (key == "half") need(3), half_node = row[1], half_path = row[2];
        else if (key == "device") need(5), sources.push_back({row[1], Source{row[2], row[3], row[4], {}, {}, {}}});
        else if (key == "snapshot") need(3), points.push_back({parse_number(row[1]), row[2]});
        else if (key == "vg") need(2), vg_path = row[1];
        else throw Error(args[0] + ": unknown line '" + key + "'");
    }
    if (!(f0 > 0)) throw Error(args[0] + ": no f0");
    if (points.size() < 4) throw Error(args[0] + ": fewer than 4 bias points");
    if (sources.empty()) throw Error(args[0] + ": no device");
    if (vg_path.empty() || gain == 0) throw Error(args[0] + ": no DAC noise or tuning gain");
    for (const auto& [name, source] : sources)
        for (const auto& node : {source.drain, source.source})
            if (node != "0" && !nodes.count(node)) throw Error(args[0] + ": device " + name + " sees node " + node + ", which has no sensitivity");

    // CURRENT NOISE AT THE BIAS POINTS
    double f1 = 0, f2 = 0;
    for (const auto& [phase, path] : points) {
        const Spectra spectra = read_spectra(path);
        if (spectra.frequency.size() < 2) throw Error(path + ": needs two frequencies");
        if (f1 == 0) f1 = spectra.frequency[0], f2 = spectra.frequency[1];
        if (spectra.frequency[0] != f1 || spectra.frequency[1] != f2) throw Error(path + ": frequencies differ from the first file's");
        for (auto& [name, source] : sources) {
            const auto noise = device_noise(spectra, name, path);
            source.white.push_back(noise.white[0]);
            source.flicker.push_back(noise.flicker[0]);
            source.flicker2.push_back(noise.flicker[1]);
        }
    }
    const double period = 1 / f0;
    const double high = 100 * f0;

    // SOURCES
    struct Group {
        double white_variance = 0;    // period, s^2
        double flicker_variance = 0;  // period, s^2
        double white_noise = 0;       // phase noise at 1 MHz, 1/Hz
        double flicker_noise = 0;     // phase noise at 1 MHz, 1/Hz
        std::vector<double> spectrum;

        double variance() const { return white_variance + flicker_variance; }
        double phase_noise() const { return white_noise + flicker_noise; }
    };
    std::map<std::string, Group> groups;
    std::vector<double> plot_frequencies;
    for (double f = 1e4; f <= 1.0001e9; f *= std::pow(10, 0.1)) plot_frequencies.push_back(f);
    double white_variance = 0, flicker_variance = 0;
    for (auto& [name, source] : sources) {
        double white = 0, flicker = 0, flicker1 = 0, flicker2 = 0;
        for (std::size_t j = 0; j < points.size(); ++j) {
            const double phase = points[j].first;
            const double h = (source.drain == "0" ? 0 : nodes[source.drain].at(phase)) -
                             (source.source == "0" ? 0 : nodes[source.source].at(phase));
            white += h * h * source.white[j];
            flicker += h * std::sqrt(source.flicker[j]);
            flicker1 += source.flicker[j];
            flicker2 += source.flicker2[j];
        }
        white /= static_cast<double>(points.size());
        flicker /= static_cast<double>(points.size());
        const double slope = flicker1 > 0 && flicker2 > 0 ? std::log(flicker1 / flicker2) / std::log(f2 / f1) : 1;
        const double flicker_at_f1 = flicker * flicker;
        auto density = [&](double f) { return white + flicker_at_f1 * std::pow(f / f1, -slope); };
        auto flicker_density = [&](double f) { return flicker_at_f1 * std::pow(f / f1, -slope); };
        const double variance_white = period * white / 2;
        const double variance_flicker = period_variance(flicker_density, f0, low, high);
        Group& group = groups[source.group];
        group.white_variance += variance_white;
        group.flicker_variance += variance_flicker;
        group.white_noise += f0 * f0 * white / (2 * 1e12);
        group.flicker_noise += f0 * f0 * flicker_density(1e6) / (2 * 1e12);
        if (group.spectrum.empty()) group.spectrum.assign(plot_frequencies.size(), 0);
        for (std::size_t i = 0; i < plot_frequencies.size(); ++i)
            group.spectrum[i] += f0 * f0 * density(plot_frequencies[i]) / (2 * plot_frequencies[i] * plot_frequencies[i]);
        white_variance += variance_white;
        flicker_variance += variance_flicker;
    }

    // DAC NOISE ON VG
    const auto vg_rows = read_table(vg_path, 2);
    std::vector<double> vg_f, vg_density;
    for (const auto& row : vg_rows) {
        if (!(row[0] > 0) || (!vg_f.empty() && !(row[0] > vg_f.back()))) throw Error(vg_path + ": frequencies must rise from above 0");
        vg_f.push_back(row[0]);
        vg_density.push_back(row[1] * row[1]);
    }
    if (vg_f.size() < 2 || vg_f.front() > low || vg_f.back() < f0) throw Error(vg_path + ": does not span " + format_number(low) + " Hz to f0");
    const double scale = gain * gain / (f0 * f0);
    auto vg_at = [&](double f) {
        if (f <= vg_f.front()) return scale * vg_density.front();
        if (f >= vg_f.back()) return scale * vg_density.back();
        const std::size_t i = static_cast<std::size_t>(std::upper_bound(vg_f.begin(), vg_f.end(), f) - vg_f.begin());
        const double share = std::log(f / vg_f[i - 1]) / std::log(vg_f[i] / vg_f[i - 1]);
        return scale * std::exp(std::log(vg_density[i - 1]) + share * (std::log(vg_density[i]) - std::log(vg_density[i - 1])));
    };
    const double vg_variance = period_variance(vg_at, f0, low, std::min(high, vg_f.back()));
    Group& dac = groups["dac"];
    dac.flicker_variance = vg_variance;
    dac.flicker_noise = f0 * f0 * vg_at(1e6) / (2 * 1e12);
    dac.spectrum.clear();
    for (double f : plot_frequencies) dac.spectrum.push_back(f0 * f0 * vg_at(f) / (2 * f * f));

    // FIGURES
    // Node summaries are taken over the cycle, between the kicks as well.
    const double total_variance = white_variance + flicker_variance + vg_variance;
    double total_phase_noise = 0;
    for (const auto& [name, group] : groups) total_phase_noise += group.phase_noise();
    auto over_cycle = [](const Sensitivity& sensitivity, double& mean, double& rms) {
        const int steps = 1000;
        mean = rms = 0;
        for (int i = 0; i < steps; ++i) {
            const double h = sensitivity.at((i + 0.5) / steps);
            mean += h / steps;
            rms += h * h / steps;
        }
        rms = std::sqrt(rms);
    };
    for (const auto& [name, sensitivity] : nodes) {
        double peak = 0, mean = 0, rms = 0;
        for (const auto& point : sensitivity.points())
            if (std::fabs(point.second) > std::fabs(peak)) peak = point.second;
        over_cycle(sensitivity, mean, rms);
        out << "  node " << name << ": sensitivity peak " << format_number(peak * 1e-3) << " ps/fC, mean "
            << format_number(mean * 1e-3) << " ps/fC, rms " << format_number(rms * 1e-3) << " ps/fC\n";
    }
    const auto share = [](double part, double whole) { return format_number(100 * part / whole); };
    for (const auto& [name, group] : groups)
        if (name == "dac")
            out << "  group dac: " << share(group.variance(), total_variance) << " % of the period variance, "
                << share(group.phase_noise(), total_phase_noise) << " % of the phase noise at 1 MHz (noise on vg, all of it frequency noise)\n";
        else
            out << "  group " << name << ": " << share(group.variance(), total_variance) << " % of the period variance ("
            << share(group.white_variance, total_variance) << " white, " << share(group.flicker_variance, total_variance)
            << " flicker), " << share(group.phase_noise(), total_phase_noise) << " % of the phase noise at 1 MHz ("
            << share(group.white_noise, total_phase_noise) << " white, " << share(group.flicker_noise, total_phase_noise)
            << " flicker)\n";
    if (!half_path.empty()) {
        if (!nodes.count(half_node)) throw Error(args[0] + ": half-charge run of a node without a full-charge run");
        const Sensitivity half(half_path);
        const auto& full = nodes[half_node].points();
        if (half.points().size() != full.size()) throw Error(half_path + ": kick count differs from the full-charge run");
        double square = 0, gap = 0, largest = 0;
        for (std::size_t k = 0; k < full.size(); ++k) {
            const double difference = half.points()[k].second - full[k].second;
            square += full[k].second * full[k].second;
            gap += difference * difference;
            largest = std::max(largest, std::fabs(difference));
        }
        out << "  half charge on " << half_node << ": largest gap " << format_number(largest * 1e-3) << " ps/fC\n";
        print_figure(out, "isf_half_charge_gap_pct", 100 * std::sqrt(gap / square));
    }
    print_figure(out, "jitter_white_ps", std::sqrt(white_variance) * 1e12);
    print_figure(out, "jitter_flicker_ps", std::sqrt(flicker_variance) * 1e12);
    print_figure(out, "jitter_vg_ps", std::sqrt(vg_variance) * 1e12);
    print_figure(out, "phase_noise_1mhz_dbc", 10 * std::log10(total_phase_noise));
    print_figure(out, "jitter_ps", std::sqrt(total_variance) * 1e12);

    if (args.size() == 2) {
        std::ofstream plot(args[1]);
        if (!plot) throw Error(args[1] + ": cannot write");
        plot << "frequency_hz";
        for (const auto& [name, group] : groups) plot << " " << name;
        plot << "\n";
        for (std::size_t i = 0; i < plot_frequencies.size(); ++i) {
            plot << format_number(plot_frequencies[i]);
            for (const auto& [name, group] : groups)
                plot << " " << format_number(10 * std::log10(std::max(group.spectrum[i], 1e-300)));
            plot << "\n";
        }
        if (!plot) throw Error(args[1] + ": write error");
    }
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("jitter_figures", argc, argv, [](const std::vector<std::string>& args, std::ostream& out) {
        if (args.empty()) throw Error("usage: jitter_figures isf|snapshots|combine ...");
        const std::vector<std::string> rest(args.begin() + 1, args.end());
        if (args[0] == "isf") isf(rest, out);
        else if (args[0] == "snapshots") snapshots(rest, out);
        else if (args[0] == "combine") combine(rest, out);
        else throw Error("unknown command " + args[0]);
    });
}
