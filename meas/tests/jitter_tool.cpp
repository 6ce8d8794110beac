#include "support.hpp"

using namespace measure;
using namespace support;

namespace {

// Rows of a table that the tool printed, header left out.
std::vector<std::vector<double>> table_rows(const std::string& output) {
    std::vector<std::vector<double>> rows;
    std::istringstream lines(output);
    std::string line;
    std::getline(lines, line);
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        double value = 0;
        while (fields >> value) row.push_back(value);
        if (!row.empty()) rows.push_back(row);
    }
    return rows;
}

// ngspice's ASCII raw file of noise spectra at 1 and 10 MHz; each device has a thermal part and
// a flicker part, given as densities in V/sqrt(Hz) at both frequencies.
struct RawDevice {
    std::string name;
    double white;
    double flicker_1;
    double flicker_10;
};

std::string noise_raw(const std::vector<RawDevice>& devices) {
    std::vector<std::string> names{"frequency", "onoise_spectrum"};
    for (const auto& device : devices) {
        names.push_back("onoise.m." + device.name + ".mnfet");
        names.push_back("onoise.m." + device.name + ".mnfet.id");
        names.push_back("onoise.m." + device.name + ".mnfet.1overf");
    }
    std::ostringstream text;
    text << "Title: * device noise\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
         << "No. Variables: " << names.size() << "\nNo. Points: 2\nVariables:\n";
    for (std::size_t i = 0; i < names.size(); ++i) text << "\t" << i << "\t" << names[i] << "\tvoltage-density\n";
    text << "Values:\n";
    for (int point = 0; point < 2; ++point) {
        text << " " << point << "\t" << (point == 0 ? 1e6 : 1e7) << "\n\t1e-9\n";
        for (const auto& device : devices) {
            const double flicker = point == 0 ? device.flicker_1 : device.flicker_10;
            text << "\t" << std::sqrt(device.white * device.white + flicker * flicker) << "\n\t" << device.white << "\n\t"
                 << flicker << "\n";
        }
    }
    return text.str();
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: jitter_tool BIN CASES WORK\n";
        return 2;
    }
    const std::string tool = std::string(argv[1]) + "/jitter_figures";
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("jitter_tool");

    // KNOWN SHIFTS
    // An 800 MHz clock, kicked every fourth cycle near phases 0.1, 0.35, 0.6 and 0.85 with 1 fC.
    // The kicked clock's edges after each kick move by the kick's shift: 3 ps late, 2 ps early,
    // 5 ps early and 1 ps late, so the sensitivities are 3e-3, -2e-3, -5e-3 and 1e-3 s/C.
    const double period = 1.25e-9, first = 1e-9;
    const std::vector<double> shifts{3e-12, -2e-12, -5e-12, 1e-12};
    const std::vector<double> phases{0.1, 0.35, 0.6, 0.85};
    std::vector<double> kicks;
    for (std::size_t k = 0; k < shifts.size(); ++k) kicks.push_back(first + (4.0 + 4.0 * k + phases[k]) * period);
    kicks.push_back(first + (4.0 + 4.0 * shifts.size() + 0.5) * period);
    const std::size_t cycles = 26;
    std::vector<double> rising = regular(first, period, cycles), moved = rising;
    for (std::size_t i = 0; i < cycles; ++i)
        for (std::size_t k = 0; k < shifts.size(); ++k)
            if (rising[i] > kicks[k]) moved[i] += shifts[k];
    auto falling_of = [&](const std::vector<double>& edges) {
        std::vector<double> falling;
        for (double t : edges) falling.push_back(t + 0.5 * period);
        return falling;
    };
    const double end = first + cycles * period;
    write_waveform(work + "/reference.txt", {"v(clk_int)", "v(ramp)"},
                   {clock_wave(rising, falling_of(rising), 40e-12, 0, 1.71, 0, end), [&] {
                        Pwl ramp;
                        ramp.add(0, 0);
                        ramp.add(end, end * 1e9);
                        return ramp;
                    }()},
                   5e-12);
    write_waveform(work + "/kicked.txt", {"v(clk_int)"}, {clock_wave(moved, falling_of(moved), 40e-12, 0, 1.71, 0, end)}, 5e-12);
    std::ostringstream kick_lines;
    for (double t : kicks) kick_lines << t << "\n";
    write_text(work + "/kicks.txt", kick_lines.str());

    const std::string isf = tool + " isf " + work + "/reference.txt " + work + "/kicked.txt 'v(clk_int)' " + work + "/kicks.txt";
    Result result = run(isf + " 1e-15");
    checker.succeeds(result, "four kicks of known shift");
    auto rows = table_rows(result.output);
    checker.check(rows.size() == 4, "four kicks of known shift: one row a kick");
    for (std::size_t k = 0; k < rows.size() && k < 4; ++k) {
        checker.near(rows[k][0], phases[k], 1e-6, "kick " + std::to_string(k) + ": phase");
        checker.near(rows[k][1], shifts[k] / 1e-15, 1e-3, "kick " + std::to_string(k) + ": sensitivity in s/C");
    }
    result = run(isf + " 0.5e-15");
    rows = table_rows(result.output);
    checker.check(rows.size() == 4 && std::fabs(rows[0][1] - 6e3) < 1e-3, "half the charge doubles the sensitivity");

    // BIAS POINTS
    // v(ramp) reads the time in ns, so each row gives its own instant in the last cycle before 20 ns.
    result = run(tool + " snapshots " + work + "/reference.txt 'v(clk_int)' 8 20n");
    checker.succeeds(result, "eight bias points");
    rows = table_rows(result.output);
    checker.check(rows.size() == 8, "eight bias points: eight rows");
    const double last = first + std::floor((20e-9 - first) / period) * period;
    if (rows.size() == 8) {
        checker.near(rows[0][2], (last - period) * 1e9, 1e-4, "bias point 0 at the start of the cycle, ns");
        checker.near(rows[4][2], (last - 0.5 * period) * 1e9, 1e-4, "bias point 4 half a cycle later, ns");
        checker.near(rows[4][0], 0.5, 1e-9, "bias point 4: phase");
    }

    // COMBINATION OF KNOWN NOISE
    // At f0 = 1 GHz a flat sensitivity of 1e3 s/C meets a white current noise of 1e-22 A^2/Hz
    // (device x1). Its fractional frequency noise is 1e-16 /Hz, its period variance T S / 2, so
    // 0.2236 ps, and its phase noise at 1 MHz f0^2 S / (2 df^2) = 5e-11 /Hz. The DAC's 1e-8
    // V/sqrt(Hz) through 1 GHz/V gives the same density, less the 1 % of the period variance above
    // the file's last frequency of 10 GHz. Device x2 has only 1/f noise, 1e-22 A^2/Hz at 1 MHz,
    // which adds another 5e-11 /Hz at 1 MHz: -98.24 dBc/Hz in all.
    std::string sensitivity = "phase h\n";
    for (double phase : {0.0, 0.25, 0.5, 0.75}) sensitivity += std::to_string(phase) + " 1e3\n";
    write_text(work + "/isf_a.txt", sensitivity);
    std::string vg = "frequency onoise_spectrum\n";
    for (double f = 1e3; f <= 1.0001e10; f *= 10) vg += std::to_string(f) + " 1e-8\n";
    write_text(work + "/vg.txt", vg);
    std::string setup = "f0 1e9\ngain 1e9\nlow 1e3\nisf a " + work + "/isf_a.txt\ndevice x1 white_group a 0\n"
                        "device x2 flicker_group 0 a\nvg " + work + "/vg.txt\n";
    for (int j = 0; j < 4; ++j) {
        const std::string raw = work + "/snapshot_" + std::to_string(j) + ".raw";
        write_text(raw, noise_raw({{"x1", 1e-11, 0, 0}, {"x2", 0, 1e-11, std::sqrt(1e-23)}}));
        setup += "snapshot " + std::to_string(0.25 * j) + " " + raw + "\n";
    }
    write_text(work + "/setup.txt", setup);
    result = run(tool + " combine " + work + "/setup.txt " + work + "/plot.txt");
    checker.succeeds(result, "known noise");
    checker.figure(result, "jitter_white_ps", 0.22361, 1e-4, "known white noise");
    checker.figure(result, "jitter_vg_ps", 0.22361 * std::sqrt(0.99), 0.002, "known DAC noise");
    checker.figure(result, "phase_noise_1mhz_dbc", 10 * std::log10(1.5e-10), 0.01, "known noise at 1 MHz");
    checker.check(result.has("jitter_flicker_ps") && result.figures["jitter_flicker_ps"] > 0, "known noise: flicker jitter above 0");
    const auto plot = table_rows(read_text(work + "/plot.txt"));
    checker.check(!plot.empty() && plot.front().size() == 4, "phase noise table: frequency and three groups");

    // INPUTS THAT CANNOT BE MEASURED
    checker.fails(run(isf + " 0"), "zero charge");
    checker.fails(run(tool + " isf " + work + "/reference.txt " + work + "/missing.txt 'v(clk_int)' " + work + "/kicks.txt 1e-15"),
                  "missing kicked run");
    checker.fails(run(tool + " isf " + work + "/reference.txt " + cases + "/wave_garbled.txt 'v(clk_int)' " + work + "/kicks.txt 1e-15"),
                  "garbled kicked run");
    write_text(work + "/two_kicks.txt", std::to_string(kicks[0]) + "\n");
    checker.fails(run(tool + " isf " + work + "/reference.txt " + work + "/kicked.txt 'v(clk_int)' " + work + "/two_kicks.txt 1e-15"),
                  "a single time in the kick file");
    std::vector<double> lost = moved;
    lost.erase(lost.begin() + 12);
    write_waveform(work + "/lost.txt", {"v(clk_int)"}, {clock_wave(lost, falling_of(lost), 40e-12, 0, 1.71, 0, end)}, 5e-12);
    checker.fails(run(tool + " isf " + work + "/reference.txt " + work + "/lost.txt 'v(clk_int)' " + work + "/kicks.txt 1e-15"),
                  "kicked run missing an edge");
    checker.fails(run(tool + " snapshots " + work + "/reference.txt 'v(clk_int)' 8 1.5n"), "no full cycle before the time");

    const std::string whole_raw = noise_raw({{"x1", 1e-11, 0, 0}, {"x2", 0, 1e-11, 1e-12}});
    write_text(work + "/cut.raw", whole_raw.substr(0, whole_raw.size() - 12));
    write_text(work + "/setup_cut.txt", setup + "snapshot 0.9 " + work + "/cut.raw\n");
    checker.fails(run(tool + " combine " + work + "/setup_cut.txt"), "noise file cut off");
    write_text(work + "/setup_node.txt", setup + "device x1 white_group b 0\n");
    checker.fails(run(tool + " combine " + work + "/setup_node.txt"), "device on a node without a sensitivity");
    write_text(work + "/setup_device.txt", setup + "device x3 white_group a 0\n");
    checker.fails(run(tool + " combine " + work + "/setup_device.txt"), "device absent from the noise files");
    write_text(work + "/setup_vg.txt", setup + "vg " + work + "/missing_vg.txt\n");
    checker.fails(run(tool + " combine " + work + "/setup_vg.txt"), "missing DAC noise");

    return checker.finish();
}
