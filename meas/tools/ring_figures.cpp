#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

using namespace measure;
namespace fs = std::filesystem;

namespace {

const int bands[] = {7, 5, 3};
constexpr std::size_t least_edges = 10;
constexpr double reference_period = 20e-9;  // s
constexpr double gap_periods = 3;           // a stop is a gap longer than this many old periods
constexpr double restart_tolerance = 0.15;
constexpr int full_scale_code = 255;
constexpr double search_fraction = 0.9;  // the band search takes a band whose code 255 runs at or below this share of the target

struct Point {
    std::string name;
    bool oscillates = false;
    double frequency = 0;  // Hz
};

struct Change {
    std::string name;
    int from = 0;
    int to = 0;
    int code = 0;
};

std::string text(double value) {
    return format_number(value);
}

// SWEEP POINTS

Point measure_point(const fs::path& file, std::ostream& out) {
    Point point;
    point.name = file.stem().string();
    const Waveform waveform = read_waveform(file.string());
    const Trace clock = trace(waveform, "v(clk_out)");
    const Window window = second_half(clock);
    const Swing range = swing(clock, window);

    std::vector<double> rising;
    if (range.size() >= minimum_swing) rising = edges(clock, range.middle(), Edge::rising, window);
    if (rising.size() < least_edges) {
        out << point.name << " did not oscillate: " << rising.size()
            << " rising edges in the second half, " << least_edges << " needed\n";
        return point;
    }
    point.oscillates = true;
    point.frequency = frequency(rising);
    return point;
}

// BAND CHANGES

struct ChangeResult {
    bool judged = false;  // a run, a stop and a restart were all found
    bool restarted = false;
    double min_pulse_pct = 0;
};

struct Narrowest {
    double pct = 0;
    std::string where;
    bool any = false;
};

void check_pulses(const Trace& node, const std::string& label, double level, double gap_start,
                  double gap_end, double old_period, double new_period, Narrowest& narrowest) {
    const auto found = pulses(node, level, whole(node));
    if (found.empty()) throw Error(label + " has no complete pulse");

    // The pulse that spans the stop overlaps the gap the most and is not a runt.
    std::size_t span = 0;
    double best_overlap = -1;
    for (std::size_t i = 0; i < found.size(); ++i) {
        const double overlap = std::min(found[i].start + found[i].width, gap_end) -
                               std::max(found[i].start, gap_start);
        if (overlap > best_overlap) {
            best_overlap = overlap;
            span = i;
        }
    }

    for (std::size_t i = 0; i < found.size(); ++i) {
        if (i == span) continue;
        const double period = i < span ? old_period : new_period;
        const double pct = 100 * found[i].width / period;
        if (!narrowest.any || pct < narrowest.pct) {
            std::ostringstream where;
            where << label << (found[i].high ? " high" : " low") << " at "
                  << text(found[i].start * 1e9) << " ns";
            narrowest = {pct, where.str(), true};
        }
    }
}

ChangeResult judge_change(const fs::path& file, const Change& change,
                          const std::map<int, std::map<int, Point>>& sweep, std::ostream& out) {
    ChangeResult result;
    const auto point = [&](int stages) -> const Point* {
        const auto band = sweep.find(stages);
        if (band == sweep.end()) return nullptr;
        const auto found = band->second.find(change.code);
        if (found == band->second.end() || !found->second.oscillates) return nullptr;
        return &found->second;
    };
    const Point* old_point = point(change.from);
    const Point* new_point = point(change.to);
    if (!old_point || !new_point) {
        out << change.name << " not judged: ring_b" << change.from << "_c" << change.code
            << " and ring_b" << change.to << "_c" << change.code
            << " must both oscillate to give its periods\n";
        return result;
    }
    const double old_period = 1 / old_point->frequency;
    const double new_period = 1 / new_point->frequency;

    const Waveform waveform = read_waveform(file.string());
    const Trace clock = trace_at(waveform, 1);
    const Trace stage = trace_at(waveform, 2);

    // STOP
    const double clock_level = midpoint(clock, whole(clock));
    const auto clock_crossings = crossings(clock, clock_level, whole(clock));
    std::size_t gap = clock_crossings.size();
    for (std::size_t i = 1; i < clock_crossings.size(); ++i)
        if (clock_crossings[i].time - clock_crossings[i - 1].time > gap_periods * old_period) {
            gap = i;
            break;
        }
    if (gap == clock_crossings.size()) {
        const bool stopped =
            !clock_crossings.empty() &&
            clock.time.back() - clock_crossings.back().time > gap_periods * old_period;
        out << change.name
            << (stopped ? " did not restart: clk_int stopped and stayed stopped"
                        : " not judged: no stop longer than 3 old periods at clk_int")
            << "\n";
        return result;
    }
    const double gap_start = clock_crossings[gap - 1].time;
    const double gap_end = clock_crossings[gap].time;

    const auto rising = edges(clock, clock_level, Edge::rising, whole(clock));
    std::vector<double> before, after;
    for (double t : rising) {
        if (t <= gap_start) before.push_back(t);
        if (t >= gap_end) after.push_back(t);
    }
    if (before.size() < 3) {
        out << change.name << " not judged: " << before.size()
            << " clk_int rising edges before the stop, 3 needed for a run\n";
        return result;
    }

    // RESTART
    bool stopped_again = false;
    for (std::size_t i = gap + 1; i < clock_crossings.size(); ++i)
        if (clock_crossings[i].time - clock_crossings[i - 1].time > gap_periods * new_period)
            stopped_again = true;
    double final_period = 0;
    if (after.size() >= 2) final_period = after.back() - after[after.size() - 2];
    result.restarted = !stopped_again && after.size() >= least_edges &&
                       std::abs(final_period / new_period - 1) <= restart_tolerance;

    // NARROWEST PULSE
    // Stage 1 is read at the middle of its running swing, because the keeper holds it in the stop.
    Swing stage_range = swing(stage, {before.front(), gap_start});
    if (!after.empty()) {
        const Swing later = swing(stage, {gap_end, stage.time.back()});
        stage_range = {std::min(stage_range.low, later.low),
                       std::max(stage_range.high, later.high)};
    }
    if (stage_range.size() < minimum_swing)
        throw Error(change.name + ": stage 1 swings " + text(stage_range.size()) +
                    " V while running");

    Narrowest narrowest;
    check_pulses(clock, "clk_int", clock_level, gap_start, gap_end, old_period, new_period,
                 narrowest);
    check_pulses(stage, "stage 1", stage_range.middle(), gap_start, gap_end, old_period, new_period,
                 narrowest);

    out << change.name << ": stop of " << text((gap_end - gap_start) * 1e9) << " ns, "
        << after.size() << " clk_int rising edges after it";
    if (after.size() >= 2)
        out << ", final period " << text(final_period * 1e12) << " ps against "
            << text(new_period * 1e12) << " ps";
    if (stopped_again) out << ", stopped again";
    out << (result.restarted ? ", restarted" : ", did not restart");
    if (narrowest.any)
        out << ", narrowest pulse " << text(narrowest.pct) << " % (" << narrowest.where << ")";
    out << "\n";

    result.judged = result.restarted && narrowest.any;
    result.min_pulse_pct = narrowest.pct;
    return result;
}

// FIGURES

void ring_figures(const std::string& directory, std::ostream& out) {
    if (!fs::is_directory(directory)) throw Error(directory + " is not a directory");

    const std::regex point_name(R"(ring_b([0-9]+)_c([0-9]+)\.txt)");
    const std::regex change_name(R"(ring_change_([0-9]+)_([0-9]+)_c([0-9]+)\.txt)");
    std::map<int, std::map<int, fs::path>> point_files;
    std::vector<std::pair<fs::path, Change>> change_files;
    for (const auto& entry : fs::directory_iterator(directory)) {
        const std::string name = entry.path().filename().string();
        std::smatch match;
        if (std::regex_match(name, match, point_name)) {
            const int stages = std::stoi(match[1]);
            const int code = std::stoi(match[2]);
            if (std::find(std::begin(bands), std::end(bands), stages) == std::end(bands))
                throw Error(name + ": a band has 7, 5 or 3 stages");
            if (!point_files[stages].emplace(code, entry.path()).second)
                throw Error(name + ": code " + std::to_string(code) + " appears twice");
        } else if (std::regex_match(name, match, change_name)) {
            const Change change{entry.path().stem().string(), std::stoi(match[1]),
                                std::stoi(match[2]), std::stoi(match[3])};
            for (int stages : {change.from, change.to})
                if (std::find(std::begin(bands), std::end(bands), stages) == std::end(bands))
                    throw Error(name + ": a band has 7, 5 or 3 stages");
            change_files.emplace_back(entry.path(), change);
        }
    }
    std::sort(change_files.begin(), change_files.end(),
              [](const auto& a, const auto& b) { return a.first < b.first; });

    // SWEEP
    std::map<int, std::map<int, Point>> sweep;
    for (int stages : bands) {
        const auto& files = point_files[stages];
        if (files.count(0) == 0)
            throw Error("no ring_b" + std::to_string(stages) + "_c0.txt in " + directory);
        if (files.size() < 2)
            throw Error("band of " + std::to_string(stages) + " stages has only code 0");
        for (const auto& [code, file] : files) sweep[stages][code] = measure_point(file, out);
    }

    // BAND RANGES
    std::map<int, double> f_lo, f_hi;
    for (int stages : bands) {
        const auto& points = sweep[stages];
        const Point& slowest = points.rbegin()->second;
        const Point& fastest = points.begin()->second;
        const std::string band = std::to_string(stages);
        if (slowest.oscillates) {
            f_lo[stages] = slowest.frequency;
            print_figure(out, "f_lo_" + band + "_mhz", slowest.frequency * 1e-6);
        }
        if (fastest.oscillates) {
            f_hi[stages] = fastest.frequency;
            print_figure(out, "f_hi_" + band + "_mhz", fastest.frequency * 1e-6);
        }
        if (slowest.oscillates && fastest.oscillates)
            print_figure(out, "span_" + band, fastest.frequency / slowest.frequency);
    }

    if (f_lo.size() == 3) {
        double lowest = f_lo[7];
        for (const auto& entry : f_lo) lowest = std::min(lowest, entry.second);
        print_figure(out, "f_min_mhz", lowest * 1e-6);
    }
    if (f_hi.size() == 3) {
        double highest = f_hi[7];
        for (const auto& entry : f_hi) highest = std::max(highest, entry.second);
        print_figure(out, "f_max_mhz", highest * 1e-6);
    }
    if (f_hi.count(7) && f_lo.count(5))
        print_figure(out, "overlap_75_pct", 100 * (f_hi[7] / f_lo[5] - 1));
    if (f_hi.count(5) && f_lo.count(3))
        print_figure(out, "overlap_53_pct", 100 * (f_hi[5] / f_lo[3] - 1));

    // MONOTONICITY AND GAIN
    int monotonic_errors = 0;
    bool every_step = true;
    std::vector<double> gains;
    for (int stages : bands) {
        const auto& points = sweep[stages];
        for (auto next = std::next(points.begin()); next != points.end(); ++next) {
            const auto previous = std::prev(next);
            const Point& a = previous->second;
            const Point& b = next->second;
            if (!a.oscillates || !b.oscillates) {
                every_step = false;
                continue;
            }
            if (b.frequency >= a.frequency) ++monotonic_errors;
            const int low_code = previous->first;
            const int high_code = next->first;
            const double gain =
                reference_period * (a.frequency - b.frequency) / (high_code - low_code);
            gains.push_back(gain);
            print_figure(
                out,
                "k_b" + std::to_string(stages) + "_c" + std::to_string((low_code + high_code) / 2),
                gain);
        }
    }
    if (every_step) {
        print_figure(out, "monotonic_errors", monotonic_errors);
        print_figure(out, "k_min", *std::min_element(gains.begin(), gains.end()));
        print_figure(out, "k_max", *std::max_element(gains.begin(), gains.end()));
    } else {
        out << "monotonic_errors, k_min and k_max not given: a sweep point did not oscillate\n";
    }

    // LOCK POINTS
    // For every target the band is the fastest whose slowest code runs at 0.9 of the target or
    // below, and the step is the mean ratio a code between the two sweep codes around the lock.
    bool every_target = true;
    bool have_step = false;
    double step_max = 0;
    for (int target = 400; target <= 800; target += 50) {
        const std::string name = std::to_string(target);
        const double wanted = target * 1e6;
        int chosen = 0;
        for (int stages : {3, 5, 7}) {
            const auto& points = sweep[stages];
            const auto slowest = points.find(full_scale_code);
            if (slowest == points.end() || !slowest->second.oscillates) continue;
            if (slowest->second.frequency <= search_fraction * wanted) {
                chosen = stages;
                break;
            }
        }
        if (chosen == 0) {
            out << "lock point " << name << " MHz: no band has code " << full_scale_code
                << " at 0.9 of the target or below\n";
            every_target = false;
            continue;
        }
        const auto& points = sweep[chosen];
        bool found = false;
        for (auto next = std::next(points.begin()); next != points.end(); ++next) {
            const auto previous = std::prev(next);
            const Point& fast = previous->second;
            const Point& slow = next->second;
            if (!fast.oscillates || !slow.oscillates) continue;
            if (fast.frequency < wanted || slow.frequency > wanted) continue;
            const double codes = next->first - previous->first;
            const double step = 100 * (std::pow(fast.frequency / slow.frequency, 1 / codes) - 1);
            const double code = previous->first +
                                codes * std::log(fast.frequency / wanted) /
                                    std::log(fast.frequency / slow.frequency);
            print_figure(out, "band_" + name, chosen);
            print_figure(out, "code_" + name, code);
            print_figure(out, "step_" + name + "_pct", step);
            if (!have_step || step > step_max) step_max = step;
            have_step = true;
            found = true;
            break;
        }
        if (!found) {
            out << "lock point " << name << " MHz: the " << chosen
                << "-stage band does not reach it between two running sweep codes\n";
            every_target = false;
        }
    }
    if (every_target && have_step)
        print_figure(out, "step_max_pct", step_max);
    else
        out << "step_max_pct not given: a lock point was not found\n";

    // BAND CHANGES
    print_figure(out, "change_runs", static_cast<double>(change_files.size()));
    if (change_files.empty()) {
        out << "no ring_change files, band changes not measured\n";
        return;
    }
    int restarts = 0;
    bool every_change = true;
    bool have_pulse = false;
    double min_pulse = 0;
    for (const auto& [file, change] : change_files) {
        const ChangeResult result = judge_change(file, change, sweep, out);
        if (result.restarted) ++restarts;
        if (!result.judged) {
            every_change = false;
            continue;
        }
        if (!have_pulse || result.min_pulse_pct < min_pulse) min_pulse = result.min_pulse_pct;
        have_pulse = true;
    }
    print_figure(out, "change_restarts", restarts);
    if (every_change)
        print_figure(out, "change_min_pulse_pct", min_pulse);
    else
        out << "change_min_pulse_pct not given: a band change was not judged in full\n";
}

}  // namespace

int main(int argc, char** argv) {
    return run_tool("ring_figures", argc, argv,
                    [](const std::vector<std::string>& args, std::ostream& out) {
                        if (args.size() != 1) throw Error("usage: ring_figures DIR");
                        ring_figures(args[0], out);
                    });
}
