#include "aclk_model.hpp"

#include <algorithm>
#include <array>
#include <functional>
#include <vector>

#include "Vaclk_cosim.h"
#include "verilated.h"

namespace aclk {

namespace {

// aclk_cosim's vectors: in_vec is ref_clk rst_n g4..g0, out_vec is code7..code0 sel2..sel0 start
// cnt_rst lock. Its host makes the register writes, so the model's own are refused.
// Each Gray bit reaches the logic its own delay after the model changes it, as the counter's
// flops and buffers deliver it in the deck. now() gives the model's time at each call.
class CosimLogic : public LogicPort {
public:
    CosimLogic(std::function<double()> now, const std::array<double, 5>& delays)
        : now_(std::move(now)), delays_(delays) {
        apply();
    }

    void release_reset() override {
        reset_released_ = true;
        apply();
    }

    LogicOutputs rising(unsigned gray, bool write, unsigned, unsigned) override {
        if (write) throw Error("cosim logic: register writes come from its own host");
        move(gray);
        clock_ = true;
        apply();
        return outputs();
    }

    void falling() override {
        deliver();
        clock_ = false;
        apply();
    }

    void count(unsigned gray) override {
        move(gray);
        apply();
    }

    LogicOutputs outputs() const override {
        unsigned out = top_.out_vec;
        LogicOutputs result;
        result.lock = out & 1u;
        result.counter_reset = (out >> 1) & 1u;
        result.start = (out >> 2) & 1u;
        result.sel = (out >> 3) & 7u;
        result.code = (out >> 6) & 255u;
        return result;
    }

private:
    struct Change {
        double due;
        unsigned bit;
        bool level;
    };

    // BUS DELAYS
    void move(unsigned gray) {
        const double now = now_();
        const unsigned changed = (gray ^ counted_) & 31u;
        for (unsigned bit = 0; bit < 5; ++bit)
            if ((changed >> bit) & 1u) pending_.push_back({now + delays_[4 - bit], bit, ((gray >> bit) & 1u) != 0});
        counted_ = gray & 31u;
        deliver();
    }

    void deliver() {
        const double now = now_();
        std::stable_sort(pending_.begin(), pending_.end(), [](const Change& a, const Change& b) { return a.due < b.due; });
        auto due = pending_.begin();
        for (; due != pending_.end() && due->due <= now; ++due)
            gray_ = due->level ? (gray_ | (1u << due->bit)) : (gray_ & ~(1u << due->bit));
        pending_.erase(pending_.begin(), due);
    }

    void apply() {
        top_.in_vec = (clock_ ? 64u : 0u) | (reset_released_ ? 32u : 0u) | gray_;
        top_.eval();
    }

    VerilatedContext context_;
    Vaclk_cosim top_{&context_};
    std::function<double()> now_;
    std::array<double, 5> delays_;  // g4 first
    std::vector<Change> pending_;
    bool clock_ = false;
    bool reset_released_ = false;
    unsigned counted_ = 0;          // the model's count
    unsigned gray_ = 0;             // the count as the logic sees it
};

}  // namespace

std::unique_ptr<LogicPort> make_cosim_logic(std::function<double()> now, const std::array<double, 5>& delays) {
    return std::make_unique<CosimLogic>(std::move(now), delays);
}

}  // namespace aclk
