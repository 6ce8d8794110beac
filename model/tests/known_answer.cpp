#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "model_support.hpp"

namespace {

// Least-squares slope of the ring phase against the reference edge number.
double phase_slope(const aclk::Model& model, std::size_t from, std::size_t to) {
    const auto& references = model.reference_edges();
    double sx = 0, sy = 0, sxx = 0, sxy = 0, n = 0;
    for (std::size_t k = from; k < to; ++k) {
        double x = static_cast<double>(k);
        double y = aclk::phase_at(model.ring_edges(), references[k]);
        sx += x; sy += y; sxx += x * x; sxy += x * y; n += 1;
    }
    return (n * sxy - sx * sy) / (n * sxx - sx * sx);
}

void held_code(const aclk::Tables& tables, int code, double expected_edges, const std::string& name) {
    aclk::Model model(tables);
    test::warm_start(model, 16, 2, code, 41, 1);
    model.run(60);
    test::check((model.state() & 15u) == aclk::state::hold, name + ": the sequencer holds the code");
    test::check(model.code() == static_cast<unsigned>(code), name + ": code " + std::to_string(code) + " held");
    std::size_t from = model.reference_edges().size();
    model.run(200);
    double slope = phase_slope(model, from, model.reference_edges().size());
    test::near(slope, expected_edges, 1e-4, name + ": ring edges a reference cycle");
}

// A logic that starts band 2 at one code and steps to another at a given reference edge.
class CodeStep : public aclk::LogicPort {
public:
    CodeStep(unsigned from, unsigned to, long at) : from_(from), to_(to), at_(at) { now_.code = from; }
    void release_reset() override {}
    aclk::LogicOutputs rising(unsigned, bool, unsigned, unsigned) override {
        ++edge_;
        now_.code = edge_ < at_ ? from_ : to_;
        now_.sel = 4u;
        now_.start = edge_ == 5;
        now_.counter_reset = edge_ < 5;
        return now_;
    }
    void falling() override {}
    void count(unsigned) override {}
    aclk::LogicOutputs outputs() const override { return now_; }

private:
    unsigned from_, to_;
    long at_, edge_ = 0;
    aclk::LogicOutputs now_;
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: known_answer BIN CASES WORK\n");
        return 2;
    }
    std::string work = argv[3];
    test::write_tables(work);
    auto tables = aclk::Tables::load(work);

    // TABLE LOOKUPS
    test::near(tables.code_frequency(2, 128, 1.8), 800e6, 1, "800 MHz at code 128");
    test::near(tables.code_frequency(2, 129, 1.8) - tables.code_frequency(2, 128, 1.8), -test::hz_per_code, 1,
               "one code slower by 2 MHz");
    test::near(tables.code_frequency(2, 128, 1.71), 800e6 * 0.91, 10, "90 mV low runs 9 % slow");
    test::near(tables.code_frequency(1, 128, 1.8), 800e6 * 5 / 7, 1, "band 1 at 5/7");

    // FIXED CODES
    // Code 128 counts 16 edges a cycle exactly, code 124 is 1 % fast, code 138 is 20 MHz slow.
    held_code(tables, 128, 16.0, "code 128");
    held_code(tables, 124, 16.16, "code 124");
    held_code(tables, 138, 15.6, "code 138");

    {
        aclk::Model model(tables);
        test::warm_start(model, 16, 2, 128, 41, 1);
        model.run(100);
        int least = 99, most = 0;
        for (std::size_t i = model.cycles().size() - 40; i < model.cycles().size(); ++i) {
            least = std::min(least, model.cycles()[i].ring_edges);
            most = std::max(most, model.cycles()[i].ring_edges);
        }
        test::check(least == 16 && most == 16, "code 128: every cycle counts 16 edges (" + std::to_string(least) + " to " + std::to_string(most) + ")");
    }

    // RING LAG
    // A logic that starts band 2 at code 128 and sets code 118 (20 MHz faster) at edge 40. With
    // the ring 2 ns behind vg it ends 0.04 cycles behind the same run without the lag.
    {
        aclk::Tables lagged = tables;
        lagged.ring_tau = 2e-9;
        double phase[2] = {0, 0};
        for (int i = 0; i < 2; ++i) {
            aclk::Model model(i == 0 ? tables : lagged, {}, std::make_unique<CodeStep>(128, 118, 40));
            model.run(80);
            test::check(model.running() && model.code() == 118u, "ring lag: ring running at code 118");
            phase[i] = model.ring_phase();
        }
        test::near(phase[0] - phase[1], 20e6 * 2e-9, 0.002, "ring lag: a 2 ns lag loses 2 ns of a 20 MHz step");
    }

    // SUPPLY
    {
        aclk::Model model(tables);
        test::warm_start(model, 16, 2, 128, 41, 1);
        model.run(60);
        model.supply().add(model.time(), 1.8);
        model.supply().add(model.time() + 1e-9, 1.71);
        model.run(20);
        std::size_t from = model.reference_edges().size();
        model.run(100);
        test::near(phase_slope(model, from, model.reference_edges().size()), 16 * 0.91, 1e-3,
                   "a lasting 90 mV step slows the ring 9 %");
    }

    // CLOSED LOOP
    // Warm start 1 % slow with the true K (0.04 counts a code, GAIN 41).
    {
        aclk::Model model(tables);
        test::warm_start(model, 16, 2, 132, 41);
        model.run(400);
        test::check(model.lock(), "closed loop from 1 % slow: locked");
        std::size_t end = model.reference_edges().size();
        test::near(phase_slope(model, end - 200, end), 16.0, 0.016, "closed loop: 16 edges a cycle on average");
        test::near(model.code(), 128, 1.5, "closed loop: code near 128");
    }

    std::printf("%d failures\n", test::failures);
    return test::failures == 0 ? 0 : 1;
}
