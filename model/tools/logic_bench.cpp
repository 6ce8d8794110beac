#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "aclk_model.hpp"
#include "logic_bench_rings.hpp"

namespace {

using aclk::Model;
using bench::Ring;

constexpr double reference_hz = 50e6;
constexpr double alias_hz = 31 * reference_hz;
constexpr long cold_cycles = 750;          // 15 us for a cold start
constexpr long relock_cycles = 75;         // 1.5 us, the relock row
constexpr long search_cycles = 500;        // 10 us, the cold-lock row, when a band search is needed
constexpr long window = 16;                // cycles of lock and count at N that end a relock
constexpr long count_cycles = 64;
constexpr long healthy_cycles = 10000;
constexpr long ratio_hold = 400;           // cycles a relock must last after a ratio change
constexpr unsigned narrow_bit = 1u << 4, freeze_bit = 1u << 5;

// REPORT

class Report {
public:
    void check(const std::string& name, bool pass, const std::string& figure) {
        std::printf("%-34s %s  %s\n", name.c_str(), pass ? "pass" : "miss", figure.c_str());
        std::fflush(stdout);
        results_.emplace_back(name, pass);
        if (!pass) ++failures_;
    }
    int failures() const { return failures_; }
    int checks() const { return static_cast<int>(results_.size()); }

    // Checks whose names start with prefix, and how many of them missed.
    std::pair<int, int> under(const std::string& prefix) const {
        int count = 0, missed = 0;
        for (const auto& [name, pass] : results_)
            if (name.compare(0, prefix.size(), prefix) == 0) {
                ++count;
                if (!pass) ++missed;
            }
        return {count, missed};
    }

private:
    std::vector<std::pair<std::string, bool>> results_;
    int failures_ = 0;
};

std::string fixed(double value, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string hex(unsigned value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%02x", value);
    return text;
}

std::string us(double seconds) { return fixed(seconds * 1e6, 2) + " us"; }

// RING LOOKUPS

double target_hz(int n) { return n * reference_hz; }

// The sequencer's rule: the fastest band whose slowest code runs at 0.9 of the target or below.
int chosen_band(const Ring& ring, int n) {
    for (int band = 2; band >= 0; --band)
        if (ring.tables.code_frequency(band, 255, ring.vdd) <= 0.9 * target_hz(n)) return band;
    return 0;
}

// A band that cannot run at the target anywhere from code 255 to code 0 needs a new search.
bool reaches(const Ring& ring, int band, int n) {
    if (band < 0) return false;
    return ring.tables.code_frequency(band, 255, ring.vdd) < target_hz(n)
           && ring.tables.code_frequency(band, 0, ring.vdd) > target_hz(n);
}

int code_for(const Ring& ring, int band, double hz) {
    int best = 0;
    for (int code = 1; code < 256; ++code)
        if (std::fabs(ring.tables.code_frequency(band, code, ring.vdd) - hz)
            < std::fabs(ring.tables.code_frequency(band, best, ring.vdd) - hz))
            best = code;
    return best;
}

// GAIN is round(1024 K), K in counts per reference cycle per LSB, from a chord of 8 codes.
int gain_at(const Ring& ring, int band, int code) {
    int low = std::clamp(code - 4, 0, 247);
    double k = (ring.tables.code_frequency(band, low, ring.vdd) - ring.tables.code_frequency(band, low + 8, ring.vdd))
               / 8 / reference_hz;
    return std::clamp(static_cast<int>(std::lround(k * 1024)), 1, 255);
}

// HOST

int wait_for_id(Model& model) {
    for (int reads = 1; reads <= 20; ++reads)
        if (model.read(aclk::reg::id) != 0) return reads;
    throw aclk::Error("ID never read back a version");
}

void cold_start(Model& model, int n) {
    wait_for_id(model);
    model.write(aclk::reg::ratio, n);
}

void warm_presets(Model& model, const Ring& ring, int n, int band, int code) {
    model.write(aclk::reg::ratio, n);
    model.write(aclk::reg::band, band);
    model.write(aclk::reg::code, code);
    model.write(aclk::reg::gain, gain_at(ring, chosen_band(ring, n), code_for(ring, chosen_band(ring, n), target_hz(n))));
    model.write(aclk::reg::ctrl, 0x04);
}

void warm_start(Model& model, const Ring& ring, int n) {
    wait_for_id(model);
    int band = chosen_band(ring, n);
    warm_presets(model, ring, n, band, code_for(ring, band, target_hz(n)));
}

// RECORDS

const aclk::Cycle& last(const Model& model) { return model.cycles().back(); }

long edges_in(const Model& model, std::size_t from, std::size_t to) {
    long sum = 0;
    for (std::size_t i = from; i < to; ++i) sum += model.cycles()[i].ring_edges;
    return sum;
}

bool counts_at(const Model& model, std::size_t from, std::size_t to, int n, long tolerance) {
    return std::labs(edges_in(model, from, to) - static_cast<long>(to - from) * n) <= tolerance;
}

// Runs until 16 records, all after from, hold lock with 16 N +/- 2 ring edges (and the narrow
// gear when asked). With a hold, the lock and the count must also last that many cycles more,
// within 4 ring edges in all. Returns the index of the first of the 16 records, or -1 when none
// starts within limit cycles.
long settle(Model& model, int n, long limit, std::size_t from, bool narrow = false, long hold = 0) {
    for (long cycle = 0; cycle <= limit + window + hold; ++cycle) {
        model.run(1);
        const auto& cycles = model.cycles();
        if (cycles.size() < from + window + hold) continue;
        std::size_t start = cycles.size() - window - hold;
        if (static_cast<long>(start - from) > limit) return -1;
        bool good = true;
        for (std::size_t i = start; i < cycles.size() && good; ++i)
            good = cycles[i].lock && (!narrow || (cycles[i].state & narrow_bit));
        if (good && counts_at(model, start, start + window, n, 2) && counts_at(model, start, cycles.size(), n, 4))
            return static_cast<long>(start);
    }
    return -1;
}

double mean_period(const Model& model, double from, double to) {
    const auto& edges = model.ring_edges();
    auto first = std::lower_bound(edges.begin(), edges.end(), from);
    auto end = std::upper_bound(edges.begin(), edges.end(), to);
    if (end - first < 3) throw aclk::Error("fewer than three ring edges to take a mean period from");
    return (*(end - 1) - *first) / static_cast<double>(end - first - 1);
}

double shortest_period(const Model& model, double from, double to) {
    const auto& edges = model.ring_edges();
    auto first = std::lower_bound(edges.begin(), edges.end(), from);
    double shortest = 1;
    for (auto edge = first; edge != edges.end() && *edge <= to; ++edge)
        if (edge != edges.begin()) shortest = std::min(shortest, *edge - *(edge - 1));
    return shortest;
}

std::string where(const Model& model) {
    return "state " + std::to_string(model.state() & 15u) + ", band " + std::to_string(model.band()) + ", code "
           + std::to_string(model.code());
}

// COLD START

void cold_starts(Report& report, const Ring& ring) {
    for (int n : {8, 12, 16}) {
        std::string name = "cold_n" + std::to_string(n) + "." + ring.name;
        Model model(ring.tables);
        cold_start(model, n);
        while (!model.lock() && model.cycles().size() < static_cast<std::size_t>(cold_cycles)) model.run(1);
        if (!model.lock()) {
            report.check(name + ".lock", false, "no lock flag by " + us(cold_cycles * 20e-9) + ", " + where(model));
            report.check(name + ".count", false, "not measured, no lock");
            continue;
        }
        double lock_time = last(model).time - aclk::Options{}.reset_release;
        report.check(name + ".lock", true,
                     "lock flag " + us(lock_time) + " after reset release, band " + std::to_string(model.band())
                         + ", code " + std::to_string(model.code()));
        model.run(32 + count_cycles);
        std::size_t end = model.cycles().size(), from = end - count_cycles;
        bool held = std::all_of(model.cycles().begin() + static_cast<long>(from), model.cycles().end(),
                                [](const aclk::Cycle& c) { return c.lock; });
        long edges = edges_in(model, from, end);
        report.check(name + ".count", held && counts_at(model, from, end, n, 4),
                     std::to_string(edges) + " ring edges in 64 cycles against " + std::to_string(64 * n)
                         + (held ? ", lock held" : ", lock lost"));
    }
}

// DROOP DURING THE GAIN MEASUREMENT
// The ring runs 10 % slow over the 64 windows of one of GAIN's two counts. GAIN must come out
// within the K error that the loop was designed for (0.58 to 1.73), or cal_fail must be set.

struct ColdRun {
    bool locked = false;
    int gain = 0;
    unsigned status = 0;
    std::string figure;
};

ColdRun cold_gain_run(const Ring& ring, int n, int half) {
    ColdRun result;
    Model model(ring.tables);
    cold_start(model, n);
    while ((model.state() & 15u) != aclk::state::gain && model.cycles().size() < static_cast<std::size_t>(cold_cycles))
        model.run(1);
    if ((model.state() & 15u) != aclk::state::gain) {
        result.figure = "GAIN never reached, " + where(model);
        return result;
    }
    if (half > 0) {
        // STATE reads back one edge late, so the search entered GAIN on the edge before. The
        // first count takes the windows from 1 to 65 edges after that edge, the second those
        // from 68 to 132.
        long entry = model.cycles().back().edge - 1;
        long from = entry + (half == 1 ? 1 : 68), to = from + 64;
        double begin = std::max(model.time(), model.reference().nominal(from)), end = model.reference().nominal(to);
        model.slowdown().add(begin, 1.0);
        model.slowdown().add(begin + 1e-9, 0.9);
        model.slowdown().add(end, 0.9);
        model.slowdown().add(end + 1e-9, 1.0);
    }
    while (!model.lock() && model.cycles().size() < static_cast<std::size_t>(cold_cycles)) model.run(1);
    result.locked = model.lock();
    if (result.locked) {
        model.run(32 + count_cycles);
        std::size_t end = model.cycles().size(), from = end - count_cycles;
        bool held = std::all_of(model.cycles().begin() + static_cast<long>(from), model.cycles().end(),
                                [](const aclk::Cycle& c) { return c.lock; });
        double t0 = model.cycles()[from].time;
        double mean = mean_period(model, t0, model.time()), shortest = shortest_period(model, t0, model.time());
        result.locked = held && counts_at(model, from, end, n, 4) && shortest >= 0.99 * mean;
        result.figure = std::to_string(edges_in(model, from, end)) + " ring edges in 64 locked cycles against "
                        + std::to_string(64 * n) + ", shortest cycle " + fixed(shortest / mean, 4) + " of the mean"
                        + (held ? "" : ", lock lost");
    } else {
        result.figure = "no lock flag by " + us(cold_cycles * 20e-9) + ", " + where(model);
    }
    result.gain = static_cast<int>(model.read(aclk::reg::gain));
    result.status = model.read(aclk::reg::status);
    return result;
}

void gain_droops(Report& report, const Ring& ring, int n) {
    ColdRun quiet = cold_gain_run(ring, n, 0);
    for (int half : {1, 2}) {
        std::string name = std::string("gain_droop_") + (half == 1 ? "first" : "second") + "_n" + std::to_string(n) + "."
                           + ring.name;
        ColdRun run = cold_gain_run(ring, n, half);
        bool failed = (run.status & aclk::status::cal_fail) != 0;
        double ratio = quiet.gain > 0 ? static_cast<double>(run.gain) / quiet.gain : 0;
        report.check(name + ".gain", failed || (ratio >= 0.58 && ratio <= 1.73),
                     "GAIN " + std::to_string(run.gain) + " against " + std::to_string(quiet.gain) + " without the droop ("
                         + fixed(ratio, 2) + "), cal_fail " + (failed ? "set" : "clear"));
        report.check(name + ".locked", failed ? !(run.status & aclk::status::lock) : run.locked,
                     failed ? std::string("cal_fail set, lock ") + (run.status & aclk::status::lock ? "set" : "low")
                            : run.figure);
    }
}

// UNREACHABLE TARGET

void unreachable(Report& report, const Ring& ring, int n, int end_code, int end_band) {
    std::string name = "cal_fail_n" + std::to_string(n) + "." + ring.name;
    Model model(ring.tables);
    cold_start(model, n);
    model.run(1000);
    unsigned status = model.read(aclk::reg::status);
    report.check(name + ".flag", (status & aclk::status::cal_fail) != 0,
                 "STATUS " + hex(status) + " after 20 us, " + where(model));
    std::size_t end = model.cycles().size();
    bool held = true, unlocked = true;
    for (std::size_t i = end - 100; i < end; ++i) {
        held = held && model.cycles()[i].code == static_cast<unsigned>(end_code);
        unlocked = unlocked && !model.cycles()[i].lock;
    }
    held = held && model.band() == end_band;
    report.check(name + ".end_code", held,
                 "code " + std::to_string(model.code()) + " in band " + std::to_string(model.band()) + " against "
                     + std::to_string(end_code) + " in band " + std::to_string(end_band) + " over the last 100 cycles");
    report.check(name + ".no_lock", unlocked && !(status & aclk::status::lock), unlocked ? "lock low" : "lock set");
}

// RATIO CHANGES

// Every ordered pair of ratios once, as one walk (a circuit of the complete digraph).
std::vector<std::pair<int, int>> every_pair(int low, int high) {
    std::vector<std::vector<int>> left(high + 1);
    for (int a = low; a <= high; ++a)
        for (int b = high; b >= low; --b)
            if (a != b) left[a].push_back(b);
    std::vector<int> stack{low}, walk;
    while (!stack.empty()) {
        int at = stack.back();
        if (!left[at].empty()) {
            int next = left[at].back();
            left[at].pop_back();
            stack.push_back(next);
        } else {
            walk.push_back(at);
            stack.pop_back();
        }
    }
    std::reverse(walk.begin(), walk.end());
    std::vector<std::pair<int, int>> pairs;
    for (std::size_t i = 1; i < walk.size(); ++i) pairs.emplace_back(walk[i - 1], walk[i]);
    return pairs;
}

// Locks at n from a cold start, or from a warm start when the cold start does not lock.
std::string lock_first(Model& model, const Ring& ring, int n) {
    cold_start(model, n);
    if (settle(model, n, cold_cycles, 0) >= 0) return "cold start";
    warm_start(model, ring, n);
    if (settle(model, n, search_cycles, model.cycles().size()) >= 0) return "warm start, the cold start did not lock";
    return "";
}

void ratio_changes(Report& report, const Ring& ring, const std::vector<std::pair<int, int>>& pairs, bool bad_writes,
                   const std::string& prefix = "") {
    Model model(ring.tables);
    std::string how = lock_first(model, ring, pairs.front().first);
    if (how.empty()) {
        for (const auto& [a, b] : pairs)
            report.check(prefix + "ratio_" + std::to_string(a) + "_" + std::to_string(b) + "." + ring.name, false,
                         "not run: no lock at N = " + std::to_string(pairs.front().first));
        return;
    }
    std::printf("# ratio changes on %s start from a %s at N = %d\n", ring.name.c_str(), how.c_str(), pairs.front().first);

    bool locked = true;
    for (const auto& [a, b] : pairs) {
        std::string name = prefix + "ratio_" + std::to_string(a) + "_" + std::to_string(b) + "." + ring.name;
        if (!locked) {
            warm_start(model, ring, a);
            if (settle(model, a, search_cycles, model.cycles().size()) < 0) {
                report.check(name, false, "not run: no lock at N = " + std::to_string(a) + " after a warm start");
                continue;
            }
        }
        int band = model.band();
        bool across = !reaches(ring, band, b);
        long bound = across ? search_cycles : relock_cycles;
        std::size_t mark = model.cycles().size();
        model.write(aclk::reg::ratio, b);
        long start = settle(model, b, bound, mark + 1, false, ratio_hold);
        bool met = start >= 0;
        std::string figure = "band " + std::to_string(band) + (across ? " cannot reach N, " : " reaches N, ");
        if (start < 0) start = settle(model, b, bound + search_cycles, mark + 1, false, ratio_hold);
        if (start >= 0)
            figure += "relock " + us(model.cycles()[start].time - model.cycles()[mark].time) + " against " + us(bound * 20e-9)
                      + ", ring in band " + std::to_string(model.band());
        else
            figure += "no relock within " + us((bound + search_cycles) * 20e-9) + ", " + where(model);
        report.check(name, met, figure);
        locked = start >= 0;
    }

    if (!bad_writes) return;

    // BAD RATIO WRITES
    int kept = pairs.back().second;
    for (int value : {0, 7, 17, 31}) {
        std::string name = "bad_ratio_" + std::to_string(value) + "." + ring.name;
        model.write(aclk::reg::ctrl, 0x08);
        model.write(aclk::reg::ratio, value);
        model.run(2);
        unsigned status = model.read(aclk::reg::status);
        unsigned ratio = model.read(aclk::reg::ratio);
        bool flagged = (status & aclk::status::bad_ratio) != 0;
        bool lock = model.lock();
        report.check(name, flagged && ratio == static_cast<unsigned>(kept) && lock,
                     std::string(flagged ? "bad_ratio set" : "bad_ratio clear") + ", RATIO reads " + std::to_string(ratio)
                         + " against " + std::to_string(kept) + (lock ? ", lock held" : ", lock lost"));
    }
}

// REFERENCE LOSS

void reference_loss(Report& report, const Ring& ring, int n) {
    std::string name = "refloss_n" + std::to_string(n) + "." + ring.name;
    Model model(ring.tables);
    warm_start(model, ring, n);
    if (settle(model, n, search_cycles, 0, true) < 0) {
        for (const char* check : {".healthy", ".lor_8", ".lor_50", ".relock_50", ".shortest_50"})
            report.check(name + check, false, "not run: no lock in the narrow gear, " + where(model));
        return;
    }

    // HEALTHY LOCK
    model.write(aclk::reg::ctrl, 0x08);
    std::size_t mark = model.cycles().size();
    model.run(healthy_cycles);
    unsigned status = model.read(aclk::reg::status);
    long unlocked = std::count_if(model.cycles().begin() + static_cast<long>(mark), model.cycles().end(),
                                  [](const aclk::Cycle& c) { return !c.lock; });
    report.check(name + ".healthy", !(status & aclk::status::lor),
                 std::string(status & aclk::status::lor ? "lor set" : "lor clear") + " over 10,000 locked cycles, lock low in "
                     + std::to_string(unlocked) + " of them");
    model.clear_history();
    if (settle(model, n, search_cycles, 0, true) < 0) {
        for (const char* check : {".lor_8", ".lor_50", ".relock_50", ".shortest_50"})
            report.check(name + check, false, "not run: no lock after the long run, " + where(model));
        return;
    }

    // GAP OF 8 PERIODS
    model.write(aclk::reg::ctrl, 0x08);
    model.run(2);
    model.reference().remove(model.reference_edge(), 8);
    model.run(8 + 8);
    status = model.read(aclk::reg::status);
    bool flagged = (status & aclk::status::lor) != 0;
    auto report_lor_8 = [&](const std::string& scan) {
        report.check(name + ".lor_8", flagged,
                     std::string(flagged ? "lor set" : "lor clear") + " after a gap of 8 reference periods, " + scan);
    };

    // GAP OF 1 US
    mark = model.cycles().size();
    if (settle(model, n, search_cycles, mark, true) < 0) {
        report_lor_8("no gap scan");
        for (const char* check : {".lor_50", ".relock_50", ".shortest_50"})
            report.check(name + check, false, "not run: no lock after the short gap, " + where(model));
        return;
    }
    model.write(aclk::reg::ctrl, 0x08);
    model.run(64);
    double locked_from = model.cycles()[model.cycles().size() - 64].time;
    double locked = mean_period(model, locked_from, model.time());
    double locked_shortest = shortest_period(model, locked_from, model.time());
    unsigned code = model.code();
    double gap_start = model.time();
    model.reference().remove(model.reference_edge(), 50);
    model.run(50 + 1);
    std::size_t back = model.cycles().size() - 1;
    long start = settle(model, n, relock_cycles, back);
    model.run(32);
    status = model.read(aclk::reg::status);
    report.check(name + ".lor_50", (status & aclk::status::lor) != 0,
                 std::string(status & aclk::status::lor ? "lor set" : "lor clear") + " after a gap of 50 reference periods");
    bool relocked = start >= 0 && start - static_cast<long>(back) <= relock_cycles;
    report.check(name + ".relock_50", relocked,
                 "code " + std::to_string(code) + " before, " + std::to_string(model.cycles()[back].code) + " at the return, "
                     + (start >= 0 ? "relock " + us(model.cycles()[start].time - model.cycles()[back].time)
                                   : "no relock, " + where(model))
                     + " against " + us(relock_cycles * 20e-9));
    double shortest = shortest_period(model, gap_start, model.time());
    report.check(name + ".shortest_50", shortest >= 0.99 * locked,
                 "shortest cycle " + fixed(shortest / locked, 4) + " of the locked mean from the gap to 32 cycles after relock, "
                     + fixed(locked_shortest / locked, 4) + " in the 64 locked cycles before");

    // SHORTEST GAP THAT SETS LOR
    std::string scan = "shortest gap that sets it above 24";
    for (int gap = 1; gap <= 24; ++gap) {
        if (settle(model, n, search_cycles, model.cycles().size()) < 0) {
            scan = "gap scan stopped at " + std::to_string(gap) + " with no lock";
            break;
        }
        model.write(aclk::reg::ctrl, 0x08);
        model.run(2);
        model.reference().remove(model.reference_edge(), gap);
        model.run(gap + 8);
        if (model.read(aclk::reg::status) & aclk::status::lor) {
            scan = "shortest gap that sets it " + std::to_string(gap);
            break;
        }
    }
    report_lor_8(scan);
}

// SHORT REFERENCE GAPS
// Gaps too short for lor. A count that spans one may alias into the plausible range, and the
// loop must neither use it nor take it for a droop.

void short_gaps(Report& report, const Ring& ring, int n) {
    for (int gap = 1; gap <= 4; ++gap) {
        std::string name = "short_gap_n" + std::to_string(n) + "_" + std::to_string(gap) + "." + ring.name;
        Model model(ring.tables);
        warm_start(model, ring, n);
        if (settle(model, n, search_cycles, 0, true) < 0) {
            for (const char* check : {".relock", ".no_droop", ".code", ".periods"})
                report.check(name + check, false, "not run: no lock in the narrow gear, " + where(model));
            continue;
        }
        model.run(40);
        model.write(aclk::reg::ctrl, 0x08);
        model.run(2);
        double locked_from = model.cycles()[model.cycles().size() - 32].time;
        double locked = mean_period(model, locked_from, model.time());
        int code = static_cast<int>(model.code());
        double gap_start = model.time();
        model.reference().remove(model.reference_edge(), gap);
        model.run(gap + 1);
        std::size_t back = model.cycles().size() - 1;
        long start = settle(model, n, relock_cycles, back);
        model.run(32);
        unsigned status = model.read(aclk::reg::status);

        int moved = 0;
        for (std::size_t i = back; i < model.cycles().size(); ++i)
            moved = std::max(moved, std::abs(static_cast<int>(model.cycles()[i].code) - code));
        double shortest = shortest_period(model, gap_start, model.time());
        double longest = 0;
        const auto& edges = model.ring_edges();
        for (auto edge = std::lower_bound(edges.begin(), edges.end(), gap_start) + 1; edge < edges.end(); ++edge)
            longest = std::max(longest, *edge - *(edge - 1));

        report.check(name + ".relock", start >= 0,
                     start >= 0 ? "relock " + us(model.cycles()[start].time - model.cycles()[back].time) + " after the return against "
                                      + us(relock_cycles * 20e-9)
                                : "no relock within " + us(relock_cycles * 20e-9) + ", " + where(model));
        report.check(name + ".no_droop", !(status & aclk::status::droop),
                     std::string(status & aclk::status::droop ? "droop set" : "droop clear") + ", STATUS " + hex(status));
        report.check(name + ".code", moved <= 2,
                     "code " + std::to_string(code) + " before the gap, moved by up to " + std::to_string(moved)
                         + " from the return to 32 cycles after relock");
        report.check(name + ".periods", shortest >= 0.99 * locked && longest <= 1.01 * locked,
                     "cycles " + fixed(shortest / locked, 4) + " to " + fixed(longest / locked, 4) + " of the locked mean");
    }
}

// HOLD AND STOPPED

void modes(Report& report, const Ring& ring, int n) {
    std::string name = "modes_n" + std::to_string(n) + "." + ring.name;
    Model model(ring.tables);
    warm_start(model, ring, n);
    if (settle(model, n, search_cycles, 0, true) < 0) {
        for (const char* check : {".hold", ".hold_exit", ".stopped", ".stopped_exit"})
            report.check(name + check, false, "not run: no lock in the narrow gear, " + where(model));
        return;
    }

    // HOLD
    model.write(aclk::reg::ctrl, 0x01);
    model.run(3);
    unsigned code = model.code();
    std::size_t mark = model.cycles().size();
    model.run(40);
    unsigned status = model.read(aclk::reg::status);
    bool held = true, low = !(status & aclk::status::lock);
    for (std::size_t i = mark; i < model.cycles().size(); ++i) {
        held = held && model.cycles()[i].code == code;
        low = low && !model.cycles()[i].lock;
    }
    report.check(name + ".hold", held && low,
                 std::string(held ? "code held at " : "code moved from ") + std::to_string(code) + " over 40 cycles, lock "
                     + (low ? "low" : "set"));

    auto exit_to_run = [&](const std::string& check) {
        std::size_t from = model.cycles().size();
        model.write(aclk::reg::ctrl, 0x00);
        long start = settle(model, n, relock_cycles, from + 1);
        bool met = start >= 0 && start - static_cast<long>(from) <= relock_cycles;
        report.check(name + check, met,
                     start >= 0 ? "relock " + us(model.cycles()[start].time - model.cycles()[from].time) + " against "
                                      + us(relock_cycles * 20e-9)
                                : "no relock within " + us(relock_cycles * 20e-9) + ", " + where(model));
        if (!met) settle(model, n, search_cycles, model.cycles().size(), true);
    };
    exit_to_run(".hold_exit");
    settle(model, n, search_cycles, model.cycles().size(), true);

    // STOPPED
    model.write(aclk::reg::ctrl, 0x02);
    model.run(4);
    code = model.code();
    std::size_t edges = model.ring_edges().size();
    mark = model.cycles().size();
    model.run(40);
    bool stopped = model.ring_edges().size() == edges && !model.running() && model.sel() == 0;
    held = true;
    low = true;
    for (std::size_t i = mark; i < model.cycles().size(); ++i) {
        held = held && model.cycles()[i].code == code;
        low = low && !model.cycles()[i].lock;
    }
    report.check(name + ".stopped", stopped && held && low,
                 std::to_string(model.ring_edges().size() - edges) + " ring edges over 40 cycles, sel_req "
                     + std::to_string(model.sel()) + ", code " + (held ? "held" : "moved") + ", lock " + (low ? "low" : "set"));
    exit_to_run(".stopped_exit");
}

// RATIO WRITTEN IN HOLD OR STOPPED

void ratio_in_mode(Report& report, const Ring& ring, int n, int next, bool stopped) {
    std::string name = std::string(stopped ? "stopped" : "hold") + "_ratio_" + std::to_string(n) + "_" + std::to_string(next)
                       + "." + ring.name;
    Model model(ring.tables);
    warm_start(model, ring, n);
    if (settle(model, n, search_cycles, 0, true) < 0) {
        report.check(name, false, "not run: no lock in the narrow gear, " + where(model));
        return;
    }
    int band = model.band();
    bool across = !reaches(ring, band, next);
    long bound = across ? search_cycles : relock_cycles;
    model.write(aclk::reg::ctrl, stopped ? 0x02 : 0x01);
    model.run(8);
    model.write(aclk::reg::ratio, next);
    model.run(8);
    std::size_t mark = model.cycles().size();
    model.write(aclk::reg::ctrl, 0x00);
    long start = settle(model, next, bound, mark + 1, false, ratio_hold);
    bool met = start >= 0;
    std::string figure = "band " + std::to_string(band) + (across ? " cannot reach N, " : " reaches N, ");
    if (start < 0) start = settle(model, next, bound + search_cycles, mark + 1, false, ratio_hold);
    if (start >= 0)
        figure += "relock " + us(model.cycles()[start].time - model.cycles()[mark].time) + " from the run write against "
                  + us(bound * 20e-9);
    else
        figure += "no relock within " + us((bound + search_cycles) * 20e-9) + ", " + where(model);
    report.check(name, met, figure);
}

// ALIAS START

// Slowest code of band 2 that still runs above the alias, or -1.
int last_aliased_code(const Ring& ring) {
    int code = -1;
    for (int c = 0; c < 256; ++c)
        if (ring.tables.code_frequency(2, c, ring.vdd) > alias_hz) code = c;
    return code;
}

void alias_start(Report& report, const Ring& ring, int n, bool slowest, const std::string& label) {
    std::string name = "alias_" + label + "_n" + std::to_string(n) + "." + ring.name;
    double top = ring.tables.code_frequency(2, 0, ring.vdd);
    if (top <= alias_hz) {
        report.check(name + ".no_latch", false, "not run: band 2 reaches only " + fixed(top * 1e-6, 1) + " MHz");
        report.check(name + ".lock", false, "not run: the ring stays under the alias");
        return;
    }
    int code = slowest ? last_aliased_code(ring) : 0;
    Model model(ring.tables);
    wait_for_id(model);
    warm_presets(model, ring, n, 2, code);
    long start = settle(model, n, 1500, 0, false, ratio_hold);

    // A latch is 100 cycles in a row at code 0 with the ring off N.
    long run = 0, longest = 0;
    for (const auto& cycle : model.cycles()) {
        run = (cycle.code == 0 && std::abs(cycle.ring_edges - n) > 1) ? run + 1 : 0;
        longest = std::max(longest, run);
    }
    std::string figure = "start at code " + std::to_string(code) + ", "
                         + fixed(ring.tables.code_frequency(2, code, ring.vdd) * 1e-6, 0) + " MHz, ";
    report.check(name + ".no_latch", longest < 100, figure + std::to_string(longest) + " cycles at code 0 off N");
    report.check(name + ".lock", start >= 0,
                 start >= 0 ? "locked at N " + us(model.cycles()[start].time - model.cycles()[0].time)
                                  + " after the warm start, band " + std::to_string(model.band()) + ", code "
                                  + std::to_string(model.code())
                            : "no lock at N within 30 us, " + where(model));
}

// WRITE RIGHT AFTER RESET

void early_write(Report& report, const Ring& ring, int n) {
    std::string name = "early_write_n" + std::to_string(n) + "." + ring.name;
    Model model(ring.tables);
    model.run(1);  // the edge before rst_n rises
    model.write(aclk::reg::ratio, n);
    model.run(1);
    int reads = wait_for_id(model);
    unsigned first = model.read(aclk::reg::ratio);
    report.check(name + ".id", reads <= 3,
                 "ID read the version after " + std::to_string(reads) + " reads, RATIO written on the first edge after reset reads "
                     + std::to_string(first));
    model.write(aclk::reg::ratio, n);
    unsigned value = model.read(aclk::reg::ratio);
    report.check(name + ".readback", value == static_cast<unsigned>(n),
                 "RATIO written after ID reads back " + std::to_string(value));
    int band = chosen_band(ring, n);
    warm_presets(model, ring, n, band, code_for(ring, band, target_hz(n)));
    std::size_t mark = model.cycles().size();
    long start = settle(model, n, search_cycles, mark);
    report.check(name + ".lock", start >= 0,
                 start >= 0 ? "locked at N = " + std::to_string(n) + " after the warm start"
                            : "no lock at N = " + std::to_string(n) + ", " + std::to_string(edges_in(model, model.cycles().size() - 16, model.cycles().size())) + " edges in 16 cycles");
}

// DROOP FREEZE

void droop(Report& report, const Ring& ring, int n, double drop, const std::string& label) {
    std::string name = "freeze_" + label + "_n" + std::to_string(n) + "." + ring.name;
    Model model(ring.tables);
    warm_start(model, ring, n);
    if (settle(model, n, search_cycles, 0, true) < 0) {
        for (const char* check : {".fired", ".lock_held", ".code_restored"})
            report.check(name + check, false, "not run: no lock in the narrow gear, " + where(model));
        return;
    }
    model.run(8);
    double step = 0.09 * drop / ring.droop_90mv;
    unsigned code = model.code();
    std::size_t onset = model.cycles().size();
    double t = model.time();
    model.supply().add(t, ring.vdd);
    model.supply().add(t + 1e-9, ring.vdd - step);
    model.run(24);
    t = model.time();
    model.supply().add(t, ring.vdd - step);
    model.supply().add(t + 1e-9, ring.vdd);
    model.run(60);

    long fired = -1;
    bool held = true;
    for (std::size_t i = onset; i < model.cycles().size(); ++i) {
        if (fired < 0 && (model.cycles()[i].state & freeze_bit)) fired = static_cast<long>(i);
        held = held && model.cycles()[i].lock;
    }
    std::string figure = fixed(step * 1e3, 1) + " mV for 24 cycles, ";
    report.check(name + ".fired", fired >= 0,
                 figure + (fired >= 0 ? "freeze seen " + std::to_string(fired - static_cast<long>(onset)) + " cycles after onset"
                                      : "no freeze"));
    report.check(name + ".lock_held", held, held ? "lock held to 60 cycles after the release" : "lock dropped");
    unsigned frozen = fired >= 0 ? model.cycles()[fired].code : model.code();
    report.check(name + ".code_restored", fired >= 0 && std::abs(static_cast<int>(frozen) - static_cast<int>(code)) <= 1,
                 "code " + std::to_string(frozen) + " in the freeze against " + std::to_string(code) + " before the droop");
}

// EVERY CASE ON ONE RING

void ring_cases(Report& report, const Ring& ring) {
    cold_starts(report, ring);
    for (int n : {8, 16}) gain_droops(report, ring, n);

    // No band of the slow copy reaches 800 MHz, and every band of the fast copy runs above 400 MHz.
    auto too_slow = std::make_unique<Ring>(bench::scaled(ring, 560e6 / ring.tables.code_frequency(2, 0, ring.vdd), ring.name + "_too_slow"));
    auto too_fast = std::make_unique<Ring>(bench::scaled(ring, 440e6 / ring.tables.code_frequency(0, 255, ring.vdd), ring.name + "_too_fast"));
    unreachable(report, *too_slow, 16, 0, 2);
    unreachable(report, *too_fast, 8, 255, 0);

    ratio_changes(report, ring, every_pair(8, 16), true);

    // The band taken at N = 16 cannot run at 400 MHz, so a change to N = 8 needs a new band.
    if (reaches(ring, chosen_band(ring, 16), 8))
        report.check("ratio_across." + ring.name, false, "not run: the band taken at N = 16 also reaches N = 8");
    for (int n : {16, 9}) ratio_changes(report, ring, {{n, 8}, {8, n}}, false, "across_");

    for (int n : {8, 12, 16}) reference_loss(report, ring, n);
    for (int n : {8, 12, 13, 16}) short_gaps(report, ring, n);
    modes(report, ring, 12);
    for (bool stopped : {false, true})
        for (int next : {11, 10}) ratio_in_mode(report, ring, 12, next, stopped);

    // The alias cases need band 2 above the counter's alias at code 0. A ring that stays under
    // it runs them on a copy scaled to 9 % above the alias there.
    const Ring* alias_ring = &ring;
    std::unique_ptr<Ring> alias_copy;
    if (ring.tables.code_frequency(2, 0, ring.vdd) < 1.05 * alias_hz) {
        alias_copy = std::make_unique<Ring>(
            bench::scaled(ring, 1.09 * alias_hz / ring.tables.code_frequency(2, 0, ring.vdd), ring.name + "_alias"));
        alias_ring = alias_copy.get();
    }
    alias_start(report, *alias_ring, 16, false, "code0");
    alias_start(report, *alias_ring, 12, true, "edge");

    early_write(report, ring, 8);
    droop(report, ring, 16, 0.03, "3pct");
    droop(report, ring, 16, ring.droop_90mv, "90mv");
}

}  // namespace

int main(int argc, char** argv) {
    std::string usage = "usage: logic_bench rings FOLDER | logic_bench tables FOLDER CORNER, each with [--require PREFIX]...";
    try {
        std::vector<std::string> args, required;
        for (int i = 1; i < argc; ++i) {
            std::string arg = argv[i];
            if (arg == "--require") {
                if (i + 1 >= argc || std::string(argv[i + 1]).empty() || argv[i + 1][0] == '-') {
                    std::fprintf(stderr, "logic_bench: --require needs the start of a check name\n%s\n", usage.c_str());
                    return 2;
                }
                required.push_back(argv[++i]);
            } else if (arg.compare(0, 1, "-") == 0) {
                std::fprintf(stderr, "logic_bench: unknown option %s\n%s\n", arg.c_str(), usage.c_str());
                return 2;
            } else {
                args.push_back(arg);
            }
        }
        std::vector<std::unique_ptr<Ring>> rings;
        if (args.size() == 2 && args[0] == "rings") {
            for (const char* name : {"typical", "slow", "fast"})
                rings.push_back(std::make_unique<Ring>(bench::read_ring(args[1] + "/" + name + ".ring", name)));
        } else if (args.size() == 3 && args[0] == "tables") {
            rings.push_back(std::make_unique<Ring>(bench::measured_ring(args[1], args[2])));
        } else {
            std::fprintf(stderr, "%s\n", usage.c_str());
            return 2;
        }
        for (const auto& ring : rings) {
            std::printf("# %s ring, %s, droop %.2f %% for 90 mV:", ring->name.c_str(), ring->corner.c_str(),
                        100 * ring->droop_90mv);
            for (const auto& run : ring->runs) std::printf(" %s;", run.c_str());
            std::printf("\n");
        }

        Report report;
        for (const auto& ring : rings) ring_cases(report, *ring);

        std::printf("checks = %d\n", report.checks());
        std::printf("failures = %d\n", report.failures());

        // REQUIRED CHECKS
        // A prefix that names no check fails, so that a renamed case cannot pass unseen.
        int missed = 0;
        bool unknown = false;
        for (const auto& prefix : required) {
            auto [count, misses] = report.under(prefix);
            std::printf("required %s: %d of %d checks missed\n", prefix.c_str(), misses, count);
            if (count == 0) {
                std::fprintf(stderr, "logic_bench: no check starts with %s\n", prefix.c_str());
                unknown = true;
            }
            missed += misses;
        }
        if (missed > 0) std::printf("required checks missed: %d\n", missed);
        std::fflush(stdout);
        if (missed > 0 || unknown) return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    return 0;
}
