#include "support.hpp"

using namespace measure;
using namespace support;

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: reader BIN CASES WORK\n";
        return 2;
    }
    const std::string cases = argv[2];
    const std::string work = argv[3];
    Checker checker("reader");

    // NGSPICE FILE
    const std::string good = cases + "/wave_ngspice.txt";
    const Waveform waveform = read_waveform(good);
    checker.check(waveform.names == std::vector<std::string>{"time", "v(clk)", "i(vdd)"},
                  "header names read in order");
    checker.check(waveform.rows() == 13, "13 rows read");
    checker.near(waveform.end(), 2.6e-9, 1e-21, "last time");
    checker.near(waveform.column("i(vdd)")[2], -2e-3, 1e-15, "negative current keeps its sign");
    checker.near(trace(waveform, "v(clk)").at(0.15e-9), 0.9, 1e-12, "interpolated value");

    // BAD INPUTS
    const auto bad = [&](const std::string& name, const std::string& text,
                         const std::string& what) {
        const std::string path = work + "/" + name;
        write_text(path, text);
        checker.throws([&] { read_waveform(path); }, what);
    };
    const std::string header = " time  v(a)  i(vdd)\n";
    const std::string row1 = " 0.0e+00  1.0e+00 -1.0e-03 \n";
    const std::string row2 = " 1.0e-10  1.5e+00 -1.0e-03 \n";

    checker.throws([&] { read_waveform(work + "/no_such_file.txt"); }, "missing file fails");
    bad("empty.txt", "", "empty file fails");
    bad("no_time.txt", " v(a)  i(vdd)\n 0.0 1.0\n 1.0 2.0\n", "header without time fails");
    bad("numeric_header.txt", row1 + row1 + row2, "file without a header fails");
    bad("time_only.txt", " time\n 0.0\n 1.0\n", "header with no signal fails");
    bad("twice.txt", " time v(a) v(a)\n" + row1 + row2, "repeated column fails");
    bad("short_row.txt", header + row1 + " 1.0e-10  1.5e+00\n", "row with too few fields fails");
    bad("long_row.txt", header + row1 + " 1.0e-10  1.5e+00 -1.0e-03 2.0\n",
        "row with too many fields fails");
    bad("word.txt", header + row1 + " 1.0e-10  high -1.0e-03\n", "word in a row fails");
    bad("nan.txt", header + row1 + " 1.0e-10  nan -1.0e-03\n", "nan fails");
    bad("suffix.txt", header + row1 + " 1.0e-10  1.5V -1.0e-03\n", "number with a unit fails");
    bad("equal_time.txt", header + row1 + row1, "repeated time fails");
    bad("back_in_time.txt", header + row2 + row1, "decreasing time fails");
    bad("one_row.txt", header + row1, "a single row fails");
    bad("header_only.txt", header, "header alone fails");
    bad("blank_line.txt", header + row1 + "\n" + row2, "blank line fails");
    checker.throws([&] { waveform.column("v(out)"); }, "absent column fails");
    checker.throws([&] { trace_at(waveform, 3); }, "absent column position fails");
    checker.throws([&] { trace_at(waveform, 0); }, "time taken as a signal fails");

    // TRUNCATED AND GARBLED
    checker.throws([&] { read_waveform(cases + "/wave_truncated.txt"); },
                   "file cut off mid-row fails");
    checker.throws([&] { read_waveform(cases + "/wave_garbled.txt"); }, "garbled file fails");
    std::string cut = read_text(good);
    cut.resize(cut.size() - 6);
    bad("cut_in_last_field.txt", cut, "file cut inside its last number fails");

    // NUMBERS
    checker.near(parse_number("50e-9"), 50e-9, 1e-24, "plain number");
    checker.near(parse_number("160n"), 160e-9, 1e-24, "nano suffix");
    checker.near(parse_number("2.5MEG"), 2.5e6, 1e-9, "meg suffix");
    checker.near(parse_number("3m"), 3e-3, 1e-18, "m is milli");
    checker.throws([] { parse_number("10ns"); }, "unknown suffix fails");
    checker.throws([] { parse_number(""); }, "empty number fails");
    checker.check(format_number(800) == "800", "integer figure printed plainly");
    checker.check(format_number(0.00002) == "0.00002", "tiny figure printed without an exponent");
    checker.throws([] { format_number(std::nan("")); }, "nan figure is refused");

    return checker.finish();
}
