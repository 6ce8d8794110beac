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
double across_supply(const std::vector<Curve>& all, const std::vector<std::size_t>& curves, double vdd, Value value) {
    if (curves.size() == 1) return value(all[curves.front()]);
    std::size_t i = 1;
    while (i + 1 < curves.size() && all[curves[i]].vdd < vdd) ++i;
    const Curve& low = all[curves[i - 1]];
    const Curve& high = all[curves[i]];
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

    auto params = read_rows(folder + "/params.txt", {"vdd", "filter_tau_s", "rail_tau_s", "ring_tau_s"});
    if (params.size() != 1) throw Error(folder + "/params.txt must hold one row");
    tables.vdd = params[0][0];
    tables.filter_tau = params[0][1];
    tables.rail_tau = params[0][2];
    tables.ring_tau = params[0][3];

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
        // A vg measured twice (a coarse and a fine run) keeps the mean of its frequencies.
        TuningCurve sorted{curve.band, curve.vdd, {}, {}};
        std::vector<int> repeats;
        for (auto i : order) {
            if (!sorted.vg.empty() && std::fabs(curve.vg[i] - sorted.vg.back()) < 1e-9) {
                int n = ++repeats.back();
                sorted.frequency.back() += (curve.frequency[i] - sorted.frequency.back()) / n;
                continue;
            }
            sorted.vg.push_back(curve.vg[i]);
            sorted.frequency.push_back(curve.frequency[i]);
            repeats.push_back(1);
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
    if (!(ring_tau >= 0 && ring_tau < 1e-6)) throw Error("tables: ring time constant out of range");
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

void Tables::index() const {
    if (indexed_tuning_ == tuning.size() && indexed_dac_ == dac.size() && !band_curves_.empty()) return;
    band_curves_.assign(3, {});
    for (std::size_t i = 0; i < tuning.size(); ++i)
        if (tuning[i].band >= 0 && tuning[i].band < 3) band_curves_[static_cast<std::size_t>(tuning[i].band)].push_back(i);
    for (auto& curves : band_curves_)
        std::sort(curves.begin(), curves.end(), [&](auto a, auto b) { return tuning[a].vdd < tuning[b].vdd; });
    dac_curves_.clear();
    for (std::size_t i = 0; i < dac.size(); ++i) dac_curves_.push_back(i);
    std::sort(dac_curves_.begin(), dac_curves_.end(), [&](auto a, auto b) { return dac[a].vdd < dac[b].vdd; });
    indexed_tuning_ = tuning.size();
    indexed_dac_ = dac.size();
}

double Tables::frequency(int band, double vg, double supply) const {
    index();
    if (band < 0 || band > 2 || band_curves_[static_cast<std::size_t>(band)].empty())
        throw Error("tables: band " + std::to_string(band) + " is not measured");
    double f = across_supply(tuning, band_curves_[static_cast<std::size_t>(band)], supply,
                             [&](const TuningCurve& c) { return interpolate(c.vg, c.frequency, vg); });
    return std::max(f, 1e6);
}

double Tables::dac_vg(double code, double supply) const {
    index();
    if (dac_curves_.empty()) throw Error("tables: no DAC curves");
    code = std::clamp(code, 0.0, 255.0);
    int low = std::min(static_cast<int>(code), 254);
    double fraction = code - low;
    return across_supply(dac, dac_curves_, supply, [&](const DacCurve& c) {
        return c.vg[static_cast<std::size_t>(low)] + fraction * (c.vg[static_cast<std::size_t>(low) + 1] - c.vg[static_cast<std::size_t>(low)]);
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

namespace {

class RtlLogic : public LogicPort {
public:
    RtlLogic() {
        top_.ref_clk = 0;
        top_.rst_n = 0;
        top_.g = 0;
        top_.reg_we = 0;
        top_.reg_addr = reg::state;
        top_.reg_wdata = 0;
        top_.eval();
    }

    void release_reset() override {
        top_.rst_n = 1;
        top_.eval();
    }

    LogicOutputs rising(unsigned gray, bool write, unsigned address, unsigned data) override {
        // The register port settles while the clock is low, because the clock gates latch
        // their enables then, as they must in silicon. g moves with the edge as before.
        top_.reg_we = write;
        top_.reg_addr = address & 15u;
        top_.reg_wdata = data & 255u;
        top_.eval();
        top_.g = gray & 31u;
        top_.ref_clk = 1;
        top_.eval();
        return outputs();
    }

    void falling() override {
        top_.ref_clk = 0;
        top_.reg_we = 0;
        top_.eval();
    }

    void count(unsigned gray) override {
        top_.g = gray & 31u;
        top_.eval();
    }

    LogicOutputs outputs() const override {
        LogicOutputs out;
        out.code = top_.code;
        out.sel = top_.sel_req;
        out.start = top_.start;
        out.counter_reset = top_.cnt_rst;
        out.lock = top_.lock;
        out.read_data = top_.reg_rdata;
        return out;
    }

private:
    VerilatedContext context_;
    Vaclk_logic top_{&context_};
};

}  // namespace

std::unique_ptr<LogicPort> make_rtl_logic() { return std::make_unique<RtlLogic>(); }

// MODEL

Model::Model(const Tables& tables, const Options& options) : Model(tables, options, make_rtl_logic()) {}

Model::Model(const Tables& tables, const Options& options, std::unique_ptr<LogicPort> logic)
    : tables_(tables), options_(options), supply_(tables.vdd), logic_(std::move(logic)) {
    if (!logic_) throw Error("model: no logic");
    tables_.check();
    rail_ = tables_.vdd;
    outputs_ = logic_->outputs();
    next_code_ = out_code_ = outputs_.code;
    next_sel_ = out_sel_ = outputs_.sel;
    next_start_ = out_start_ = outputs_.start;
    next_reset_ = out_reset_ = outputs_.counter_reset;
    vg_ = ring_vg_ = tables_.dac_vg(out_code_, tables_.vdd);
}

Model::~Model() = default;

unsigned Model::code() const { return outputs_.code; }
unsigned Model::sel() const { return outputs_.sel; }
bool Model::lock() const { return outputs_.lock; }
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
    return active < 0 ? 0.0 : tables_.frequency(active, ring_vg_, rail_) * factor_;
}

void Model::write(unsigned address, unsigned data) { writes_.emplace_back(address & 15u, data & 255u); }

unsigned Model::read(unsigned address) {
    while (!writes_.empty()) run(1);
    poll_ = address & 15u;
    run(1);
    poll_ = reg::state;
    return read_data_;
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
            logic_->release_reset();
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
        // The ring's frequency follows vg with a first-order lag of its own, measured over a code
        // step with the ring running (0 where the tables hold none).
        double follow = tables_.ring_tau > 0 ? std::exp(-step / tables_.ring_tau) : 0.0;
        ring_vg_ = vg_ + (ring_vg_ - vg_) * follow;
        double factor = slowdown_.at(middle);
        double lag = tables_.rail_tau > 0 ? std::exp(-step / tables_.rail_tau) : 0.0;
        rail_ = vdd + (rail_ - vdd) * lag;
        factor_ = factor + (factor_ - factor) * lag;
        if (!running_) {
            time_ += step;
            continue;
        }
        double f = tables_.frequency(band(), ring_vg_, rail_) * factor_;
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
    if (!out_reset_) {
        ++counter_;
        logic_->count(to_gray(counter_));
        outputs_ = logic_->outputs();
    }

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
        logic_->count(0);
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
    if (out_reset_) counter_ = 0;

    bool write = !writes_.empty();
    unsigned address = write ? writes_.front().first : poll_;
    unsigned data = write ? writes_.front().second : 0u;
    if (write) writes_.pop_front();
    outputs_ = logic_->rising(to_gray(counter_), write, address, data);
    read_data_ = outputs_.read_data;
    if (!write && address == reg::state) state_ = outputs_.read_data;
    logic_->falling();

    next_code_ = outputs_.code;
    next_sel_ = outputs_.sel;
    next_start_ = outputs_.start;
    next_reset_ = outputs_.counter_reset;
    outputs_due_ = when + options_.logic_delay;

    reference_edges_.push_back(when);
    Cycle cycle;
    cycle.edge = next_edge_;
    cycle.time = when;
    cycle.ring_edges = edges_this_cycle_;
    cycle.code = outputs_.code;
    cycle.sel = outputs_.sel;
    cycle.start = outputs_.start;
    cycle.counter_reset = outputs_.counter_reset;
    cycle.lock = outputs_.lock;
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
