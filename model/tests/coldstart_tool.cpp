#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "model_support.hpp"

namespace {

struct Run {
    int status = 0;
    std::map<std::string, double> figures;
};

Run run(const std::string& command, const std::string& log) {
    Run result;
    result.status = std::system((command + " > " + log + " 2>&1").c_str());
    std::ifstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value = 0;
        if (fields >> name >> equals >> value && equals == "=") result.figures[name] = value;
    }
    return result;
}

struct Row {
    double time_us = 0;
    std::string state;
    int band = 0;
    int code = 0;
    double vg = 0;
    int lock = 0;
    int edges = 0;
    double freq_mhz = 0;
};

std::vector<Row> read_trace(const std::string& path, std::string& header) {
    std::vector<Row> rows;
    std::ifstream in(path);
    std::getline(in, header);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        Row row;
        if (fields >> row.time_us >> row.state >> row.band >> row.code >> row.vg >> row.lock >> row.edges >> row.freq_mhz)
            rows.push_back(row);
    }
    return rows;
}

// First appearance of each state, in the order the trace gives them.
std::vector<std::string> state_order(const std::vector<Row>& rows) {
    std::vector<std::string> order;
    for (const auto& row : rows)
        if (order.empty() || std::find(order.begin(), order.end(), row.state) == order.end()) order.push_back(row.state);
    return order;
}

// Slower by a factor on every band, so that no band reaches the ratio.
void slow_tables(const std::string& folder, double factor) {
    std::ifstream in(folder + "/tuning.txt");
    std::string header, line;
    std::getline(in, header);
    std::ostringstream text;
    text.precision(12);
    text << header << "\n";
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        int band = 0;
        double vdd = 0, vg = 0, f = 0;
        fields >> band >> vdd >> vg >> f;
        text << band << " " << vdd << " " << vg << " " << f * factor << "\n";
    }
    in.close();
    std::ofstream(folder + "/tuning.txt") << text.str();
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: coldstart_tool BIN CASES WORK\n");
        return 2;
    }
    const std::string tool = std::filesystem::absolute(std::string(argv[1]) + "/aclk_model").string();
    const std::string work = std::filesystem::absolute(argv[3]).string();
    test::write_tables(work);

    // COLD STARTS
    // The linear ring gives 800 MHz at code 128 of band 2, and 600 MHz at code 108 of band 1.
    struct Expected {
        int ratio, band, code;
    };
    for (Expected expected : {Expected{16, 2, 128}, Expected{12, 1, 108}}) {
        const std::string name = "ratio " + std::to_string(expected.ratio);
        const std::string trace = work + "/trace_" + std::to_string(expected.ratio) + ".txt";
        Run result = run(tool + " coldstart " + work + " " + std::to_string(expected.ratio) + " " + trace,
                         work + "/log_" + std::to_string(expected.ratio) + ".txt");
        test::check(result.status == 0, name + ": the cold start runs");
        test::check(result.figures.count("cold_lock_us") == 1, name + ": cold_lock_us is printed");
        double lock_us = result.figures["cold_lock_us"];
        test::check(lock_us > 1 && lock_us < 10, name + ": lock flag within 1 to 10 us, " + std::to_string(lock_us));
        test::near(result.figures["band"], expected.band, 0, name + ": band");
        test::near(result.figures["code"], expected.code, 2, name + ": code");
        test::near(result.figures["ferr_last64_pct"], 0, 0.1, name + ": frequency error over the last 64 cycles");

        std::string header;
        auto rows = read_trace(trace, header);
        test::check(header == "time_us state band code vg lock edges freq_mhz", name + ": trace header");
        test::check(rows.size() > 400, name + ": a line a reference cycle, " + std::to_string(rows.size()));
        if (rows.size() < 2) continue;

        auto order = state_order(rows);
        std::vector<std::string> wanted = {"BIAS", "BAND", "DAC", "GAIN", "DISCARD", "ACQUIRE", "LOCKED"};
        std::vector<std::string> seen;
        for (const auto& state : order)
            if (std::find(wanted.begin(), wanted.end(), state) != wanted.end()) seen.push_back(state);
        test::check(seen == wanted, name + ": BIAS, BAND, DAC, GAIN, DISCARD, ACQUIRE and LOCKED in that order");

        double step_us = rows[1].time_us - rows[0].time_us;
        test::near(step_us, 0.02, 1e-4, name + ": lines 20 ns apart");

        bool stopped_in_bias = true, counts_agree = true;
        for (const auto& row : rows) {
            if (row.state == "BIAS" && row.freq_mhz != 0) stopped_in_bias = false;
            if (row.freq_mhz > 0 && std::fabs(row.freq_mhz - 50.0 * row.edges) > 50.0) counts_agree = false;
        }
        test::check(stopped_in_bias, name + ": the ring is stopped in BIAS");
        test::check(counts_agree, name + ": the frequency agrees with the edges counted in each cycle");

        const Row& last = rows.back();
        test::check(last.state == "LOCKED" && last.lock == 1, name + ": locked at the end");
        test::near(last.band, expected.band, 0, name + ": band of the last line");
        test::near(last.freq_mhz, 50.0 * expected.ratio, 0.01 * 50 * expected.ratio, name + ": frequency of the last line");
    }

    // BAD INPUTS
    const std::string log = work + "/log_bad.txt";
    test::check(run(tool + " coldstart " + work + " 7 " + work + "/t7.txt", log).status != 0, "ratio 7 fails");
    test::check(run(tool + " coldstart " + work + " 17 " + work + "/t17.txt", log).status != 0, "ratio 17 fails");
    test::check(run(tool + " coldstart " + work + " 16x " + work + "/tx.txt", log).status != 0, "a garbled ratio fails");
    test::check(run(tool + " coldstart " + work + " 16", log).status != 0, "a missing trace path fails");
    test::check(run(tool + " coldstart " + work + "/nowhere 16 " + work + "/tn.txt", log).status != 0, "missing tables fail");
    test::check(run(tool + " coldstart " + work + " 16 " + work + "/no/such/folder/t.txt", log).status != 0,
                "an unwritable trace fails");

    // NO BAND REACHES THE RATIO
    // At 0.6 of the linear ring band 2 tops out near 634 MHz, so ratio 16 ends in FAIL.
    const std::string slow = work + "/slow";
    std::filesystem::create_directories(slow);
    test::write_tables(slow);
    slow_tables(slow, 0.6);
    const std::string slow_trace = slow + "/trace.txt";
    Run failed = run(tool + " coldstart " + slow + " 16 " + slow_trace, slow + "/log.txt");
    test::check(failed.status != 0, "an unreachable ratio fails");
    test::check(failed.figures.count("cold_lock_us") == 0, "an unreachable ratio prints no lock time");
    std::string header;
    auto rows = read_trace(slow_trace, header);
    test::check(!rows.empty() && rows.back().state == "FAIL" && rows.back().code == 0,
                "the trace of an unreachable ratio ends in FAIL at code 0");

    std::printf("%d failures\n", test::failures);
    return test::failures == 0 ? 0 : 1;
}
