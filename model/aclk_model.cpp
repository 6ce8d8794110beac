#include "aclk_model.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>

#include "Vaclk_logic.h"
#include "verilated.h"

namespace aclk {

namespace {

// TABLE FILES

std::vector<std::vector<double>> read_rows(const std::string& path, const std::vector<std::string>& header) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    std::string line;
    if (!std::getline(in, line)) throw Error(path + " is empty");
    std::istringstream names(line);
    std::vector<std::string> found;
    for (std::string name; names >> name;) found.push_back(name);
    if (found != header) {
        std::string expected;
        for (const auto& name : header) expected += (expected.empty() ? "" : " ") + name;
        throw Error(path + ": header '" + line + "' is not '" + expected + "'");
    }
    std::vector<std::vector<double>> rows;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            std::size_t used = 0;
            double value = 0;
            try {
                value = std::stod(field, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != field.size() || !std::isfinite(value))
                throw Error(path + ":" + std::to_string(number) + ": '" + field + "' is not a number");
            row.push_back(value);
        }
        if (row.size() != header.size())
            throw Error(path + ":" + std::to_string(number) + ": " + std::to_string(row.size()) + " fields, "
                        + std::to_string(header.size()) + " expected");
        rows.push_back(row);
    }
    if (rows.empty()) throw Error(path + " has no rows");
    return rows;
}

// Piecewise linear, extended past the ends along the end segments.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.size() == 1) return y.front();
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - x.begin());
    i = std::clamp<std::size_t>(i, 1, x.size() - 1);
    double slope = (y[i] - y[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + slope * (at - x[i - 1]);
}

template <typename Curve, typename Value>
double across_supply(const std::vector<const Curve*>& curves, double vdd, Value value) {
    if (curves.size() == 1) return value(*curves.front());
    std::size_t i = 1;
    while (i + 1 < curves.size() && curves[i]->vdd < vdd) ++i;
    const Curve& low = *curves[i - 1];
    const Curve& high = *curves[i];
    double a = value(low), b = value(high);
    return a + (b - a) * (vdd - low.vdd) / (high.vdd - low.vdd);
}

unsigned to_gray(long value) {
    unsigned binary = static_cast<unsigned>(value) & 31u;
    return binary ^ (binary >> 1);
}

}  // namespace

Tables Tables::load(const std::string& folder) {
    Tables tables;

    auto params = read_rows(folder + "/params.txt", {"vdd", "filter_tau_s", "rail_tau_s"});
    if (params.size() != 1) throw Error(folder + "/params.txt must hold one row");
    tables.vdd = params[0][0];
    tables.filter_tau = params[0][1];
    tables.rail_tau = params[0][2];

    std::map<std::pair<int, double>, TuningCurve> tuning;
    for (const auto& row : read_rows(folder + "/tuning.txt", {"band", "vdd", "vg", "freq_hz"})) {
        int band = static_cast<int>(row[0]);
        if (band != row[0]) throw Error(folder + "/tuning.txt: band " + std::to_string(row[0]) + " is not whole");
        auto& curve = tuning[{band, row[1]}];
        curve.band = band;
        curve.vdd = row[1];
        curve.vg.push_back(row[2]);
        curve.frequency.push_back(row[3]);
    }
    for (auto& [key, curve] : tuning) {
        std::vector<std::size_t> order(curve.vg.size());
        for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
        std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return curve.vg[a] < curve.vg[b]; });
        TuningCurve sorted{curve.band, curve.vdd, {}, {}};
        for (auto i : order) {
            sorted.vg.push_back(curve.vg[i]);
            sorted.frequency.push_back(curve.frequency[i]);
        }
        tables.tuning.push_back(sorted);
    }

    std::map<double, DacCurve> dac;
    for (const auto& row : read_rows(folder + "/dac.txt", {"vdd", "code", "vg"})) {
        auto& curve = dac[row[0]];
        curve.vdd = row[0];
        if (row[1] != static_cast<double>(curve.vg.size()))
            throw Error(folder + "/dac.txt: codes at " + std::to_string(row[0]) + " V must run 0 to 255 in order");
        curve.vg.push_back(row[2]);
    }
    for (auto& [vdd, curve] : dac) tables.dac.push_back(curve);

    tables.check();
    return tables;
}

void Tables::check() const {
    if (!(vdd > 0.5 && vdd < 3)) throw Error("tables: supply " + std::to_string(vdd) + " V is out of range");
    if (!(filter_tau > 0 && filter_tau < 1e-6)) throw Error("tables: filter time constant out of range");
    if (!(rail_tau >= 0 && rail_tau < 1e-6)) throw Error("tables: rail time constant out of range");
    if (tuning.empty()) throw Error("tables: no tuning curves");
    if (dac.empty()) throw Error("tables: no DAC curves");
    for (const auto& curve : tuning) {
        if (curve.band < 0 || curve.band > 2) throw Error("tables: band " + std::to_string(curve.band));
        if (curve.vg.size() < 2) throw Error("tables: band " + std::to_string(curve.band) + " needs two points a supply");
        for (std::size_t i = 0; i < curve.vg.size(); ++i) {
            if (i > 0 && !(curve.vg[i] > curve.vg[i - 1]))
                throw Error("tables: band " + std::to_string(curve.band) + " has a repeated vg");
            if (!(curve.frequency[i] > 0)) throw Error("tables: a frequency is not positive");
        }
    }
    for (const auto& curve : dac)
        if (curve.vg.size() != 256) throw Error("tables: the DAC curve at " + std::to_string(curve.vdd) + " V lacks codes");
    for (int band = 0; band < 3; ++band) {
        bool any = false;
        for (const auto& curve : tuning) any = any || curve.band == band;
        if (!any) throw Error("tables: band " + std::to_string(band) + " has no tuning curve");
    }
}

int Tables::bands() const { return 3; }

double Tables::frequency(int band, double vg, double supply) const {
    std::vector<const TuningCurve*> curves;
    for (const auto& curve : tuning)
        if (curve.band == band) curves.push_back(&curve);
    if (curves.empty()) throw Error("tables: band " + std::to_string(band) + " is not measured");
    std::sort(curves.begin(), curves.end(), [](auto a, auto b) { return a->vdd < b->vdd; });
    double f = across_supply(curves, supply, [&](const TuningCurve& c) { return interpolate(c.vg, c.frequency, vg); });
    return std::max(f, 1e6);
}

double Tables::dac_vg(double code, double supply) const {
    std::vector<const DacCurve*> curves;
    for (const auto& curve : dac) curves.push_back(&curve);
    std::sort(curves.begin(), curves.end(), [](auto a, auto b) { return a->vdd < b->vdd; });
    code = std::clamp(code, 0.0, 255.0);
    int low = std::min(static_cast<int>(code), 254);
    double fraction = code - low;
    return across_supply(curves, supply, [&](const DacCurve& c) {
        return c.vg[low] + fraction * (c.vg[low + 1] - c.vg[low]);
    });
}

double Tables::code_frequency(int band, int code, double supply) const {
    return frequency(band, dac_vg(code, supply), supply);
}

// SUPPLY

void Supply::set(double level) { points_ = {{0.0, level}}; }

void Supply::add(double time, double level) {
    if (!points_.empty() && time < points_.back().first) throw Error("supply: points must come in time order");
    points_.emplace_back(time, level);
}

double Supply::at(double time) const {
    if (time <= points_.front().first) return points_.front().second;
    if (time >= points_.back().first) return points_.back().second;
    auto upper = std::upper_bound(points_.begin(), points_.end(), std::make_pair(time, -1e300),
                                  [](const auto& a, const auto& b) { return a.first < b.first; });
    const auto& b = *upper;
    const auto& a = *(upper - 1);
    if (b.first == a.first) return b.second;
    return a.second + (b.second - a.second) * (time - a.first) / (b.first - a.first);
}

// REFERENCE

void Reference::shift_from(long edge, double seconds) { shifts_.emplace_back(edge, seconds); }

void Reference::modulate(double amplitude, double frequency, long from_edge) {
    modulations_.push_back({amplitude, frequency, from_edge});
}

void Reference::remove(long from_edge, long count) { gaps_.emplace_back(from_edge, count); }

void Reference::set_edges(std::vector<double> times) {
    for (std::size_t i = 1; i < times.size(); ++i)
        if (!(times[i] > times[i - 1])) throw Error("reference: edge times must rise");
    explicit_ = std::move(times);
}

bool Reference::present(long edge) const {
    if (!explicit_.empty()) return edge < static_cast<long>(explicit_.size());
    for (const auto& [from, count] : gaps_)
        if (edge >= from && edge < from + count) return false;
    return true;
}

double Reference::time(long edge) const {
    if (!explicit_.empty()) return explicit_.at(static_cast<std::size_t>(edge));
    double t = nominal(edge);
    for (const auto& [from, seconds] : shifts_)
        if (edge >= from) t += seconds;
    for (const auto& m : modulations_)
        if (edge >= m.from) t += m.amplitude * std::sin(2 * M_PI * m.frequency * (t - nominal(m.from)));
    return t;
}

long Reference::edges() const { return explicit_.empty() ? -1 : static_cast<long>(explicit_.size()); }

// LOGIC

struct Model::Logic {
    VerilatedContext context;
    Vaclk_logic top{&context};
    unsigned poll = reg::state;
    unsigned rdata = 0;

    Logic() {
        top.ref_clk = 0;
        top.rst_n = 0;
        top.g = 0;
        top.reg_we = 0;
        top.reg_addr = reg::state;
        top.reg_wdata = 0;
        top.eval();
    }
};

// MODEL

Model::Model(const Tables& tables, const Options& options)
    : tables_(tables), options_(options), supply_(tables.vdd), logic_(std::make_unique<Logic>()) {
    tables_.check();
    rail_ = tables_.vdd;
    next_code_ = out_code_ = logic_->top.code;
    next_sel_ = out_sel_ = logic_->top.sel_req;
    next_start_ = out_start_ = logic_->top.start;
    next_reset_ = out_reset_ = logic_->top.cnt_rst;
    vg_ = tables_.dac_vg(out_code_, tables_.vdd);
}

Model::~Model() = default;

unsigned Model::code() const { return logic_->top.code; }
unsigned Model::sel() const { return logic_->top.sel_req; }
bool Model::lock() const { return logic_->top.lock; }
unsigned Model::gray() const { return to_gray(counter_); }

int Model::band() const {
    if (!running_) return -1;
    for (int band = 0; band < 3; ++band)
        if (flops_ & (1u << band)) return band;
    return -1;
}

double Model::ring_phase() const { return static_cast<double>(ring_count_) + phase_; }

double Model::frequency() const {
    int active = band();
    return active < 0 ? 0.0 : tables_.frequency(active, vg_, rail_);
}

void Model::write(unsigned address, unsigned data) { writes_.emplace_back(address & 15u, data & 255u); }

unsigned Model::read(unsigned address) {
    while (!writes_.empty()) run(1);
    logic_->poll = address & 15u;
    run(1);
    logic_->poll = reg::state;
    return logic_->rdata;
}

void Model::clear_history() {
    ring_edges_.clear();
    reference_edges_.clear();
    cycles_.clear();
}

void Model::run(long reference_cycles) {
    long last = next_edge_ + reference_cycles;
    while (next_edge_ < last) {
        long count = reference_.edges();
        if (count >= 0 && next_edge_ >= count) throw Error("model: the reference's edge list has ended");
        long edge = next_edge_;
        if (!reference_.present(edge)) {
            ++next_edge_;
            continue;
        }
        double when = reference_.time(edge);
        run_until(when);
        reference_edge(when);
        ++next_edge_;
    }
}

void Model::run_until(double until) {
    while (time_ < until) {
        double next = until;
        if (!reset_released_ && options_.reset_release < next) next = std::max(options_.reset_release, time_);
        if (outputs_due_ >= 0 && outputs_due_ < next) next = std::max(outputs_due_, time_);
        advance(next);
        if (!reset_released_ && time_ >= options_.reset_release) {
            reset_released_ = true;
            logic_->top.rst_n = 1;
            logic_->top.eval();
        }
        if (outputs_due_ >= 0 && time_ >= outputs_due_) apply_outputs();
    }
}

// Ring phase, header gate and rail, stepped to the given time, with ring edges on the way.
void Model::advance(double until) {
    while (time_ < until) {
        double step = std::min(options_.time_step, until - time_);
        double middle = time_ + 0.5 * step;
        double vdd = supply_.at(middle);
        double target = tables_.dac_vg(out_code_, vdd);
        vg_ = target + (vg_ - target) * std::exp(-step / tables_.filter_tau);
        rail_ = tables_.rail_tau > 0 ? vdd + (rail_ - vdd) * std::exp(-step / tables_.rail_tau) : vdd;
        if (!running_) {
            time_ += step;
            continue;
        }
        double f = tables_.frequency(band(), vg_, rail_);
        double left = (1.0 - phase_) / f;
        if (left <= step) {
            time_ += left;
            phase_ = 0;
            ring_edge(time_);
        } else {
            phase_ += f * step;
            time_ += step;
        }
    }
}

void Model::ring_edge(double when) {
    ++ring_count_;
    ++edges_this_cycle_;
    if (options_.keep_edges) ring_edges_.push_back(when);
    if (!out_reset_) pending_counts_.push_back(when);

    // select flops load sel_req on every edge, and start sets them asynchronously
    flops_ = out_sel_ | (out_start_ ? out_sel_ : 0u);
    if ((flops_ & (flops_ - 1)) != 0) ++band_conflicts_;
    if (flops_ == 0) {
        running_ = false;
        phase_ = 0;
    }
}

void Model::apply_outputs() {
    outputs_due_ = -1;
    out_code_ = next_code_;
    out_sel_ = next_sel_;
    out_reset_ = next_reset_;
    bool rising_start = next_start_ && !out_start_;
    out_start_ = next_start_;
    if (out_reset_) {
        counter_ = 0;
        pending_counts_.clear();
    }
    if (out_start_) {
        flops_ |= out_sel_;
        if ((flops_ & (flops_ - 1)) != 0) ++band_conflicts_;
        if (!running_ && flops_ != 0 && rising_start) {
            running_ = true;
            phase_ = options_.start_phase;
        }
    }
}

void Model::reference_edge(double when) {
    while (!pending_counts_.empty() && pending_counts_.front() + options_.counter_delay <= when) {
        ++counter_;
        pending_counts_.pop_front();
    }
    if (out_reset_) counter_ = 0;

    auto& top = logic_->top;
    top.g = to_gray(counter_);
    if (!writes_.empty()) {
        top.reg_we = 1;
        top.reg_addr = writes_.front().first;
        top.reg_wdata = writes_.front().second;
        writes_.pop_front();
    } else {
        top.reg_we = 0;
        top.reg_addr = logic_->poll;
    }
    unsigned polled = top.reg_addr;
    top.ref_clk = 1;
    top.eval();
    logic_->rdata = top.reg_rdata;
    if (polled == reg::state && !top.reg_we) state_ = top.reg_rdata;
    top.ref_clk = 0;
    top.reg_we = 0;
    top.eval();

    next_code_ = top.code;
    next_sel_ = top.sel_req;
    next_start_ = top.start;
    next_reset_ = top.cnt_rst;
    outputs_due_ = when + options_.logic_delay;

    reference_edges_.push_back(when);
    Cycle cycle;
    cycle.edge = next_edge_;
    cycle.time = when;
    cycle.ring_edges = edges_this_cycle_;
    cycle.code = top.code;
    cycle.sel = top.sel_req;
    cycle.start = top.start;
    cycle.counter_reset = top.cnt_rst;
    cycle.lock = top.lock;
    cycle.state = state_;
    cycle.vg = vg_;
    cycle.vdd = supply_.at(when);
    cycles_.push_back(cycle);
    edges_this_cycle_ = 0;
}

// PHASE

double phase_at(const std::vector<double>& ring_edges, double time) {
    if (ring_edges.size() < 2) throw Error("phase: fewer than two ring edges");
    auto upper = std::upper_bound(ring_edges.begin(), ring_edges.end(), time);
    std::size_t i = static_cast<std::size_t>(upper - ring_edges.begin());
    i = std::clamp<std::size_t>(i, 1, ring_edges.size() - 1);
    double a = ring_edges[i - 1], b = ring_edges[i];
    return static_cast<double>(i - 1) + (time - a) / (b - a);
}

}  // namespace aclk
