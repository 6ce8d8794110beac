#include "aclk_model.hpp"

#include "Vaclk_cosim.h"
#include "verilated.h"

namespace aclk {

namespace {

// aclk_cosim's vectors: in_vec is ref_clk rst_n g4..g0, out_vec is code7..code0 sel2..sel0 start
// cnt_rst lock. Its host makes the register writes, so the model's own are refused.
class CosimLogic : public LogicPort {
public:
    CosimLogic() { apply(); }

    void release_reset() override {
        reset_released_ = true;
        apply();
    }

    LogicOutputs rising(unsigned gray, bool write, unsigned, unsigned) override {
        if (write) throw Error("cosim logic: register writes come from its own host");
        gray_ = gray & 31u;
        clock_ = true;
        apply();
        return outputs();
    }

    void falling() override {
        clock_ = false;
        apply();
    }

    void count(unsigned gray) override {
        gray_ = gray & 31u;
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
    void apply() {
        top_.in_vec = (clock_ ? 64u : 0u) | (reset_released_ ? 32u : 0u) | gray_;
        top_.eval();
    }

    VerilatedContext context_;
    Vaclk_cosim top_{&context_};
    bool clock_ = false;
    bool reset_released_ = false;
    unsigned gray_ = 0;
};

}  // namespace

std::unique_ptr<LogicPort> make_cosim_logic() { return std::make_unique<CosimLogic>(); }

}  // namespace aclk
