#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace aclk {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// REGISTER ADDRESSES
namespace reg {
constexpr unsigned id = 0x0, ctrl = 0x1, ratio = 0x2, band = 0x3, code = 0x4, gain = 0x5,
                   status = 0x6, state = 0x7, freeze_max = 0x8;
}
namespace status {
constexpr unsigned lock = 1u << 0, lol = 1u << 1, lor = 1u << 2, cal_fail = 1u << 3,
                   droop = 1u << 4, bad_ratio = 1u << 5;
}
namespace state {
constexpr unsigned reset = 0, bias = 1, band = 2, dac = 3, gain = 4, acquire = 5, locked = 6,
                   hold = 7, stopped = 8, ring_stop = 9, ring_start = 10, discard = 11;
}

// TABLES
// Measured at one corner by the block runs. Frequencies in Hz, voltages in V, times in s.

struct TuningCurve {
    int band = 0;
    double vdd = 0;
    std::vector<double> vg;         // ascending
    std::vector<double> frequency;  // at each vg
};

struct DacCurve {
    double vdd = 0;
    std::vector<double> vg;  // 256 entries, one per code
};

struct Tables {
    double vdd = 0;                 // the corner's supply
    double filter_tau = 0;          // DAC RC filter
    double rail_tau = 0;            // ring frequency lag behind a supply step
    double ring_tau = 0;            // ring frequency lag behind vg, beyond the filter
    std::vector<TuningCurve> tuning;
    std::vector<DacCurve> dac;

    static Tables load(const std::string& folder);  // tuning.txt, dac.txt, params.txt
    void check() const;

    double frequency(int band, double vg, double vdd) const;
    double dac_vg(double code, double vdd) const;
    double code_frequency(int band, int code, double vdd) const;  // settled
    int bands() const;

private:
    void index() const;
    mutable std::vector<std::vector<std::size_t>> band_curves_;  // by supply, built on first use
    mutable std::vector<std::size_t> dac_curves_;
    mutable std::size_t indexed_tuning_ = 0, indexed_dac_ = 0;
};

// SUPPLY AND REFERENCE

class Supply {
public:
    explicit Supply(double level = 0) : points_{{0.0, level}} {}
    void set(double level);
    void add(double time, double level);  // piecewise linear, held after the last point
    double at(double time) const;

private:
    std::vector<std::pair<double, double>> points_;
};

// Rising edges at first + k period, each moved by the shifts and modulation that apply to it,
// and dropped when it lies inside a gap. An explicit list replaces all of that.
class Reference {
public:
    Reference(double period = 20e-9, double first = 10e-9) : period_(period), first_(first) {}
    void shift_from(long edge, double seconds);          // edges edge.. move by seconds
    void modulate(double amplitude, double frequency, long from_edge);  // sinusoidal phase
    void remove(long from_edge, long count);             // a gap
    void set_edges(std::vector<double> times);
    double period() const { return period_; }
    double nominal(long edge) const { return first_ + static_cast<double>(edge) * period_; }
    bool present(long edge) const;
    double time(long edge) const;
    long edges() const;  // explicit list length, or -1 for an endless reference

private:
    double period_;
    double first_;
    std::vector<std::pair<long, double>> shifts_;
    struct Modulation {
        double amplitude, frequency;
        long from;
    };
    std::vector<Modulation> modulations_;
    std::vector<std::pair<long, long>> gaps_;
    std::vector<double> explicit_;
};

// LOGIC
// The reference-domain logic as the model drives it. The default is rtl/aclk_logic through its
// register port; the loop bench's case runs the cosimulation's host and logic instead.

struct LogicOutputs {
    unsigned code = 255;
    unsigned sel = 0;
    bool start = false;
    bool counter_reset = true;
    bool lock = false;
    unsigned read_data = 0;
};

class LogicPort {
public:
    virtual ~LogicPort() = default;
    virtual void release_reset() = 0;
    // One rising reference edge with the Gray count and, when write is set, a register write.
    virtual LogicOutputs rising(unsigned gray, bool write, unsigned address, unsigned data) = 0;
    virtual void falling() = 0;
    virtual void count(unsigned gray) = 0;  // the Gray count moves between reference edges
    virtual LogicOutputs outputs() const = 0;
};

std::unique_ptr<LogicPort> make_rtl_logic();

// MODEL

struct Options {
    double time_step = 20e-12;       // phase integration step
    double logic_delay = 200e-12;    // reference edge to code and ring controls at the blocks
    double start_phase = 0.5;        // ring phase, in cycles, right after a start pulse
    double reset_release = 25e-9;    // rst_n rises
    bool keep_edges = true;
};

struct Cycle {
    long edge = 0;                 // reference edge number
    double time = 0;               // its time
    int ring_edges = 0;            // ring rising edges since the previous reference edge
    unsigned code = 0;             // after the edge
    unsigned sel = 0;
    bool start = false;
    bool counter_reset = false;
    bool lock = false;
    unsigned state = 0;            // STATE register as read back on this edge (one edge late)
    double vg = 0;
    double vdd = 0;
};

class Model {
public:
    Model(const Tables& tables, const Options& options = {});
    Model(const Tables& tables, const Options& options, std::unique_ptr<LogicPort> logic);
    Model(const Model&) = delete;
    Model& operator=(const Model&) = delete;
    ~Model();

    Supply& supply() { return supply_; }
    Supply& slowdown() { return slowdown_; }  // factor on the ring frequency, lagged as the rail
    Reference& reference() { return reference_; }

    // Register port. A write goes out on the next reference edge, one an edge in order.
    // A read runs one reference edge with the address set and returns the data.
    void write(unsigned address, unsigned data);
    unsigned read(unsigned address);

    // Runs until the reference has given the number of edges (gaps count as edges).
    void run(long reference_cycles);
    void run_until(double time);

    double time() const { return time_; }
    long reference_edge() const { return next_edge_; }
    const std::vector<double>& ring_edges() const { return ring_edges_; }
    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<Cycle>& cycles() const { return cycles_; }
    void clear_history();

    unsigned code() const;
    unsigned sel() const;
    bool lock() const;
    bool running() const { return running_; }
    int band() const;                  // band of the select flops, -1 when stopped
    unsigned state() const { return state_; }
    unsigned gray() const;
    double vg() const { return vg_; }
    double ring_phase() const;         // ring rising edges so far plus the fraction
    double frequency() const;          // ring frequency now
    long band_conflicts() const { return band_conflicts_; }  // two select flops set at once
    const Tables& tables() const { return tables_; }

private:
    void advance(double until);
    void ring_edge(double when);
    void reference_edge(double when);
    void apply_outputs();

    const Tables& tables_;
    Options options_;
    Supply supply_;
    Supply slowdown_{1.0};
    Reference reference_;
    std::unique_ptr<LogicPort> logic_;
    LogicOutputs outputs_;
    unsigned poll_ = reg::state;
    unsigned read_data_ = 0;

    double time_ = 0;
    long next_edge_ = 0;
    bool reset_released_ = false;

    bool running_ = false;
    unsigned flops_ = 0;
    double phase_ = 0;             // fraction of the current ring cycle
    long ring_count_ = 0;          // rising edges since the start
    long counter_ = 0;             // Gray counter's binary value
    double vg_ = 0;
    double ring_vg_ = 0;           // vg as the ring's frequency follows it
    double rail_ = 0;
    double factor_ = 1;
    int edges_this_cycle_ = 0;

    // logic outputs as seen at the blocks, after the logic delay
    unsigned out_code_ = 255, out_sel_ = 0;
    bool out_start_ = false, out_reset_ = true;
    double outputs_due_ = -1;
    unsigned next_code_ = 255, next_sel_ = 0;
    bool next_start_ = false, next_reset_ = true;

    unsigned state_ = 0;
    std::deque<std::pair<unsigned, unsigned>> writes_;
    long band_conflicts_ = 0;

    std::vector<double> ring_edges_;
    std::vector<double> reference_edges_;
    std::vector<Cycle> cycles_;
};

// Phase of the ring in cycles at a time, from its rising edges (linear between edges).
double phase_at(const std::vector<double>& ring_edges, double time);

}  // namespace aclk
