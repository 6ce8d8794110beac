#include "support.hpp"

using namespace measure;
using namespace support;

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: freq_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string freq = std::string(argv[1]) + "/freq";
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("freq_tool");

    // KNOWN CLOCKS
    // v(clk_out) runs at 800 MHz and 40 % high, v(half) at 400 MHz on a 0.3 to 1.2 V swing.
    const std::string clocks = work + "/clocks.txt";
    write_waveform(clocks, {"v(clk_out)", "v(half)"},
                   {regular_clock(1e-9, 1.25e-9, 0.4, 40, 50e-12, 0, 1.8, 0, 51e-9),
                    regular_clock(1e-9, 2.5e-9, 0.5, 20, 50e-12, 0.3, 1.2, 0, 51e-9)},
                   10e-12);

    Result result = run(freq + " " + clocks + " 'v(clk_out)'");
    checker.succeeds(result, "800 MHz clock");
    checker.figure(result, "freq_mhz", 800, 1e-3, "800 MHz clock");
    checker.figure(result, "period_ps", 1250, 1e-3, "800 MHz clock");
    checker.figure(result, "period_min_ps", 1250, 1e-3, "800 MHz clock");
    checker.figure(result, "period_max_ps", 1250, 1e-3, "800 MHz clock");
    checker.figure(result, "duty_pct", 40, 1e-3, "800 MHz clock, high share not low");
    checker.figure(result, "edges", 20, 0, "800 MHz clock, rising edges in the second half");

    result = run(freq + " " + clocks + " 'v(half)'");
    checker.figure(result, "freq_mhz", 400, 1e-3, "400 MHz clock on a reduced swing");
    checker.figure(result, "duty_pct", 50, 1e-3, "400 MHz clock on a reduced swing");

    result = run(freq + " " + clocks + " 'v(clk_out)' --from 5n --to 10e-9");
    checker.figure(result, "edges", 4, 0, "window from 5 to 10 ns");
    checker.figure(result, "freq_mhz", 800, 1e-3, "window from 5 to 10 ns");

    // UNEQUAL PERIODS IN BOTH ORDERS
    for (const bool short_first : {true, false}) {
        std::vector<double> rising{1e-9};
        for (int k = 0; k < 30; ++k)
            rising.push_back(rising.back() + ((k % 2 == 0) == short_first ? 1.2e-9 : 1.3e-9));
        std::vector<double> falling;
        for (std::size_t k = 0; k + 1 < rising.size(); ++k) falling.push_back(rising[k] + 0.5e-9);
        const std::string path = work + "/alternating.txt";
        write_waveform(path, {"v(clk_out)"},
                       {clock_wave(rising, falling, 50e-12, 0, 1.8, 0, rising.back() + 0.2e-9)},
                       10e-12);
        result = run(freq + " " + path + " 'v(clk_out)' --from 0 --to 1");
        const std::string what = short_first ? "short period first" : "long period first";
        checker.figure(result, "period_min_ps", 1200, 1e-3, what);
        checker.figure(result, "period_max_ps", 1300, 1e-3, what);
        checker.figure(result, "period_ps", 1250, 1e-3, what);
    }

    // INPUTS THAT CANNOT BE MEASURED
    checker.fails(run(freq + " " + work + "/missing.txt 'v(clk_out)'"), "missing file");
    checker.fails(run(freq + " " + cases + "/wave_truncated.txt 'v(clk)' --from 0"),
                  "truncated file");
    checker.fails(run(freq + " " + cases + "/wave_garbled.txt 'v(clk)' --from 0"), "garbled file");
    checker.fails(run(freq + " " + clocks + " 'v(clk)'"), "absent column");
    checker.fails(run(freq + " " + clocks + " 'v(clk_out)' --from 30n --to 31n"),
                  "window with one rising edge");
    checker.fails(run(freq + " " + clocks + " 'v(clk_out)' --from 10n --to 5n"), "reversed window");
    checker.fails(run(freq + " " + clocks), "missing column argument");
    checker.fails(run(freq + " " + clocks + " 'v(clk_out)' --from"), "option without a time");

    const std::string flat = work + "/flat.txt";
    write_waveform(flat, {"v(clk_out)"}, {constant(0.9, 0, 50e-9)}, 100e-12);
    checker.fails(run(freq + " " + flat + " 'v(clk_out)'"), "flat signal");

    // HAND-WRITTEN NGSPICE FILE
    result = run(freq + " " + cases + "/wave_ngspice.txt 'v(clk)' --from 0");
    checker.figure(result, "freq_mhz", 1000, 1e-3, "ngspice file");
    checker.figure(result, "duty_pct", 40, 1e-3, "ngspice file");
    checker.figure(result, "edges", 3, 0, "ngspice file");

    return checker.finish();
}
