"""Tests of the whole-macro bench checks"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import squef_check  # noqa: E402

VDDC = 1.2
STEP = 0.5e-9


def signal(edges, stop, high=VDDC, start_level=0.0):
    """A logic waveform with 1 ns edges: edges is a list of (time, level 0 or 1)."""
    def level(moment):
        value = start_level
        for when, bit in edges:
            if moment >= when + 1e-9:
                value = bit * high
            elif moment > when:
                value = value + (bit * high - value) * (moment - when) / 1e-9
        return value
    count = int(round(stop / STEP)) + 1
    return [level(index * STEP) for index in range(count)]


def write_case(folder, columns, expectations):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(["time"] + [f"v({name})" for name in names[1:]]) + "\n"
    text += "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    (folder / "waves.txt").write_text(text)
    (folder / "run.log").write_text("".join(f"expect {line}\n" for line in expectations))


def read_run(reads, stop=600e-9, delays=None, wrong=None, start=0):
    """Reads every 100 ns of the given bytes: RD at 10 ns, SAEN 70 to 90 ns, DOUT after a delay.
    DOUT starts at start."""
    delays = delays or [65e-9] * len(reads)
    columns = {"time": [index * STEP for index in range(int(round(stop / STEP)) + 1)]}
    columns["vddc"] = [VDDC] * len(columns["time"])
    rd, saen = [], []
    bits = {bit: [] for bit in range(8)}
    previous = start
    for number, word in enumerate(reads):
        base = number * 100e-9
        rd += [(base + 10e-9, 1), (base + 30e-9, 0)]
        saen += [(base + 70e-9, 1), (base + 90e-9, 0)]
        shown = word ^ (wrong or {}).get(number, 0)
        for bit in range(8):
            if (shown >> bit & 1) != (previous >> bit & 1):
                bits[bit].append((base + 10e-9 + delays[number], shown >> bit & 1))
        previous = shown
    columns["rd"] = signal(rd, stop)
    columns["saen"] = signal(saen, stop)
    columns["vsel"] = signal([], stop)
    for bit in range(8):
        columns[f"dout{bit}"] = signal(bits[bit], stop, start_level=(start >> bit & 1) * VDDC)
    columns["pfb"] = signal([], stop)
    return columns


def sense(folder):
    waves = squef_check.read_waves(folder / "waves.txt")
    errors, reads = squef_check.sense_errors(waves, squef_check.read_expectations(folder / "run.log"))
    return waves, errors, reads


def test_known_access_and_no_errors(tmp_path):
    print("checking two reads with a 65 ns access")
    write_case(tmp_path, read_run([0xA5, 0x5A], start=0x5A), ["dout_start 0x5A", "dout 0xA5", "dout 0x5A"])
    waves, errors, reads = sense(tmp_path)
    assert errors == 0
    assert squef_check.access_ns(waves, reads) == pytest.approx(65.0, abs=0.3)


def test_wrong_bits_are_counted(tmp_path):
    print("checking a read with two wrong bits")
    write_case(tmp_path, read_run([0xA5, 0x5A], wrong={1: 0x81}, start=0x5A), ["dout_start 0x5A", "dout 0xA5", "dout 0x5A"])
    waves = squef_check.read_waves(tmp_path / "waves.txt")
    errors, _ = squef_check.sense_errors(waves, squef_check.read_expectations(tmp_path / "run.log"))
    assert errors == 2


def test_swapped_expectation_is_an_error(tmp_path):
    print("checking expectations in the wrong order")
    write_case(tmp_path, read_run([0xA5, 0x5A], start=0xA5), ["dout_start 0xA5", "dout 0x5A", "dout 0xA5"])
    _, errors, _ = sense(tmp_path)
    assert errors == 16


@pytest.mark.parametrize("delays", [[60e-9, 60e-9, 80e-9, 70e-9], [80e-9, 60e-9, 60e-9, 70e-9],
                                    [60e-9, 60e-9, 60e-9, 80e-9]])
def test_access_takes_the_worst_in_either_order(tmp_path, delays):
    print(f"checking the worst access of {[round(d * 1e9) for d in delays]} ns")
    write_case(tmp_path, read_run([0x01, 0x00, 0x01, 0x00], delays=delays, start=0xFE),
               ["dout_start 0xFE", "dout 1", "dout 0", "dout 1", "dout 0"])
    waves = squef_check.read_waves(tmp_path / "waves.txt")
    _, reads = squef_check.sense_errors(waves, squef_check.read_expectations(tmp_path / "run.log"))
    assert squef_check.access_ns(waves, reads) == pytest.approx(80.0, abs=0.3)


def test_dead_dout0_gives_no_access(tmp_path):
    print("checking that a DOUT0 that never moves gives no access time")
    write_case(tmp_path, read_run([0x01, 0x00], start=0xFE, wrong={0: 0x01}), ["dout_start 0xFE", "dout 1", "dout 0"])
    waves, errors, reads = sense(tmp_path)
    assert errors == 1
    with pytest.raises(squef_check.BenchError):
        squef_check.access_ns(waves, reads)


@pytest.mark.parametrize("lines", [["dout 0xA5", "dout 0x5A"],
                                   ["dout_start 0x5A", "dout_start 0x5A", "dout 0xA5", "dout 0x5A"]])
def test_latch_start_must_be_stated_once(tmp_path, lines):
    print(f"checking that {lines[:2]} is refused as a start")
    write_case(tmp_path, read_run([0xA5, 0x5A], start=0x5A), lines)
    with pytest.raises(squef_check.BenchError):
        sense(tmp_path)


@pytest.mark.parametrize("start", [0x00, 0xFF, 0x5B])
def test_latch_start_must_oppose_the_first_read(tmp_path, start):
    print(f"checking that a start of 0x{start:02X} before a read of 0xA5 is refused")
    write_case(tmp_path, read_run([0xA5, 0x5A], start=start), [f"dout_start 0x{start:02X}", "dout 0xA5", "dout 0x5A"])
    with pytest.raises(squef_check.BenchError):
        sense(tmp_path)


def test_latch_start_must_be_seen(tmp_path):
    print("checking that DOUT must show the stated start before the first sense")
    write_case(tmp_path, read_run([0xA5, 0x5A], start=0x00), ["dout_start 0x5A", "dout 0xA5", "dout 0x5A"])
    with pytest.raises(squef_check.BenchError):
        sense(tmp_path)


def verify_run(verdicts, start):
    """Verifies at 70 and 170 ns, PFb starting at start and taking each verdict 10 ns after SAEN falls."""
    stop = 300e-9
    columns = {"time": [index * STEP for index in range(int(round(stop / STEP)) + 1)]}
    columns["vddc"] = [VDDC] * len(columns["time"])
    columns["rd"] = signal([(10e-9, 1), (30e-9, 0), (110e-9, 1), (130e-9, 0)], stop)
    columns["saen"] = signal([(70e-9, 1), (90e-9, 0), (170e-9, 1), (190e-9, 0)], stop)
    columns["vsel"] = signal([(40e-9, 1), (99e-9, 0), (140e-9, 1), (199e-9, 0)], stop)
    for bit in range(8):
        columns[f"dout{bit}"] = signal([], stop)
    columns["pfb"] = signal([(100e-9, verdicts[0]), (200e-9, verdicts[1])], stop, start_level=start * VDDC)
    return columns


def test_verify_verdicts(tmp_path):
    print("checking a passing and a failing verify, in both orders")
    write_case(tmp_path, verify_run([1, 0], 0), ["dout_start 0x00", "pfb_start 0", "pfb 1", "pfb 0"])
    assert sense(tmp_path)[1] == 0
    write_case(tmp_path, verify_run([0, 1], 1), ["dout_start 0x00", "pfb_start 1", "pfb 0", "pfb 1"])
    assert sense(tmp_path)[1] == 0
    write_case(tmp_path, verify_run([1, 1], 0), ["dout_start 0x00", "pfb_start 0", "pfb 1", "pfb 0"])
    assert sense(tmp_path)[1] == 1
    write_case(tmp_path, verify_run([0, 1], 0), ["dout_start 0x00", "pfb_start 0", "pfb 1", "pfb 0"])
    assert sense(tmp_path)[1] == 2


def test_dead_compare_fails(tmp_path):
    print("checking that a compare resting at the first verdict is refused")
    write_case(tmp_path, verify_run([0, 1], 0), ["dout_start 0x00", "pfb_start 0", "pfb 0", "pfb 1"])
    with pytest.raises(squef_check.BenchError):
        sense(tmp_path)
    write_case(tmp_path, verify_run([1, 0], 1), ["dout_start 0x00", "pfb_start 0", "pfb 1", "pfb 0"])
    with pytest.raises(squef_check.BenchError):
        sense(tmp_path)
    write_case(tmp_path, verify_run([1, 0], 0), ["dout_start 0x00", "pfb 1", "pfb 0"])
    with pytest.raises(squef_check.BenchError):
        sense(tmp_path)


def fuse_case(folder, selected_ma, others_ua, read_ua=400.0):
    """A read of row 3 (every fuse of the row at read_ua) at 50 ns, then r3c7 programmed while WWL3 is up."""
    stop = 400e-9
    time = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    columns = {"time": time, "v(xdut.xarray.wwl3)": signal([(80e-9, 1), (320e-9, 0)], stop, high=3.6)}
    pulse = signal([(100e-9, 1), (300e-9, 0)], stop, high=1.0)
    read = signal([(40e-9, 1), (60e-9, 0)], stop, high=1.0)
    for row in range(4):
        for col in range(8):
            name = f"@b.xdut.xarray.xf_r{row}c{col}.bstate[i]"
            sensed = [read_ua * 1e-6 * value if row == 3 else 0.0 for value in read]
            if (row, col) == (3, 7):
                columns[name] = [-selected_ma * 1e-3 * value + extra for value, extra in zip(pulse, sensed)]
            else:
                columns[name] = [others_ua.get((row, col), 0.5) * 1e-6 * value + extra for value, extra in zip(pulse, sensed)]
    names = list(columns)
    text = " ".join(["time"] + names[1:]) + "\n"
    text += "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns.values()))
    (folder / "waves.txt").write_text(text)
    (folder / "run.log").write_text("expect selected r3c7\n")


@pytest.mark.parametrize("others", [{(0, 1): 40.0, (2, 6): 7.0}, {(0, 1): 7.0, (2, 6): 40.0}])
def test_program_currents(tmp_path, others):
    print("checking program currents of a 25 mA pulse after a read")
    fuse_case(tmp_path, 25.0, others)
    assert squef_check.main(["program", "--dir", str(tmp_path)]) == 0
    waves = squef_check.read_waves(tmp_path / "waves.txt")
    isel, iunsel = squef_check.program_currents(waves, "r3c7")
    assert isel == pytest.approx(25e-3, rel=1e-3)
    assert iunsel == pytest.approx(40e-6, rel=1e-3)


def add_bump(folder, cell, start, stop, amperes):
    """Adds a current pulse to one fuse of a written program case."""
    lines = (folder / "waves.txt").read_text().splitlines()
    header = lines[0].split()
    index = header.index(f"@b.xdut.xarray.xf_{cell}.bstate[i]")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if start <= float(words[0]) <= stop:
            words[index] = f"{float(words[index]) + amperes:.9e}"
        rows.append(" ".join(words))
    (folder / "waves.txt").write_text("\n".join([lines[0]] + rows) + "\n")


@pytest.mark.parametrize("start, counted", [(355e-9, True), (385e-9, False)])
def test_program_tail_after_the_word_line(tmp_path, start, counted):
    print(f"checking a 60 uA bump {start * 1e9:.0f} ns into a run whose word line falls at 320 ns")
    fuse_case(tmp_path, 25.0, {(1, 7): 20.0})
    add_bump(tmp_path, "r1c7", start, start + 5e-9, 60e-6)
    waves = squef_check.read_waves(tmp_path / "waves.txt")
    _, iunsel = squef_check.program_currents(waves, "r3c7")
    assert iunsel == pytest.approx(60e-6 if counted else 20e-6, rel=1e-3)


def test_program_run_too_short_fails(tmp_path):
    print("checking that a run ending within 50 ns of the word line's fall fails")
    fuse_case(tmp_path, 25.0, {})
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 350e-9]
    (tmp_path / "waves.txt").write_text("\n".join([lines[0]] + kept) + "\n")
    assert squef_check.main(["program", "--dir", str(tmp_path)]) == 1


def test_program_without_word_line_fails(tmp_path):
    print("checking that a run with no word line pulse fails")
    fuse_case(tmp_path, 25.0, {})
    text = (tmp_path / "waves.txt").read_text().split("\n")
    header = text[0].split()
    index = header.index("v(xdut.xarray.wwl3)")
    rows = [" ".join(word if position != index else "0.0" for position, word in enumerate(line.split())) for line in text[1:] if line]
    (tmp_path / "waves.txt").write_text("\n".join([text[0]] + rows) + "\n")
    assert squef_check.main(["program", "--dir", str(tmp_path)]) == 1


def test_missing_files_fail(tmp_path):
    print("checking that a missing run fails")
    assert squef_check.main(["read", "--dir", str(tmp_path)]) == 1
    write_case(tmp_path, read_run([0xA5, 0x5A]), [])
    (tmp_path / "run.log").unlink()
    assert squef_check.main(["read", "--dir", str(tmp_path)]) == 1


def test_garbled_input_fails(tmp_path):
    print("checking that garbled waveforms and expectations fail")
    write_case(tmp_path, read_run([0xA5, 0x5A], start=0x5A), ["dout_start 0x5A", "dout 0xA5", "dout 0x5A"])
    assert squef_check.main(["read", "--dir", str(tmp_path)]) == 0
    text = (tmp_path / "waves.txt").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(text))
    assert squef_check.main(["read", "--dir", str(tmp_path)]) == 1
    write_case(tmp_path, read_run([0xA5, 0x5A], start=0x5A), ["dout_start 0x5A", "dout 0xZZ", "dout 0x5A"])
    assert squef_check.main(["read", "--dir", str(tmp_path)]) == 1
    write_case(tmp_path, read_run([0xA5, 0x5A], start=0x5A), ["dout_start 0x5A", "dout 0xA5"])
    assert squef_check.main(["read", "--dir", str(tmp_path)]) == 1


def blow_case(folder, selected_ma, fall_ns, others_ua, left_ma=0.4, again=False, blows=True):
    """r3c7 programmed while WWL3 is up from 80 to 320 ns: its current rises at 100 ns, falls
    linearly over fall_ns from 200 ns to left_ma while SL7 rises from 3.0 V to 3.6 V, and stops with
    SL at 300 ns. Others carry a 5 ns bump at the blow. With again, the selected current comes back
    at 250 ns; without blows, it holds until 300 ns."""
    fuse_case(folder, selected_ma, {})
    lines = (folder / "waves.txt").read_text().splitlines()
    header = lines[0].split() + ["v(xdut.xarray.sld7)"]
    selected = header.index("@b.xdut.xarray.xf_r3c7.bstate[i]")
    rows = []
    for line in lines[1:]:
        words = line.split()
        moment = float(words[0])
        level = abs(float(words[selected])) * 1e3
        sl = 3.0 * min(1.0, max(0.0, (moment - 95e-9) / 5e-9))
        if blows and 200e-9 <= moment < 300e-9:
            share = min(1.0, (moment - 200e-9) / (fall_ns * 1e-9))
            level = selected_ma - share * (selected_ma - left_ma)
            sl = 3.0 + 0.6 * share
            if again and moment >= 250e-9:
                level, sl = selected_ma, 3.0
        if moment >= 300e-9:
            sl = max(0.0, sl - 3.6 * (moment - 300e-9) / 5e-9)
            level = min(level, left_ma) if blows else level
        words[selected] = f"{-level * 1e-3:.9e}"
        for (row, col), amperes in others_ua.items():
            index = header.index(f"@b.xdut.xarray.xf_r{row}c{col}.bstate[i]")
            if 200e-9 <= moment <= 205e-9:
                words[index] = f"{float(words[index]) + amperes * 1e-6:.9e}"
        rows.append(" ".join(words + [f"{sl:.9e}"]))
    (folder / "waves.txt").write_text("\n".join([" ".join(header)] + rows) + "\n")


@pytest.mark.parametrize("others", [{(2, 7): 75.0, (1, 7): 60.0}, {(2, 7): 60.0, (1, 7): 75.0}])
def test_blow_figures(tmp_path, others, capsys):
    print("checking a 25 mA fuse that blows in 5 ns, with two unequal bumps at the blow")
    blow_case(tmp_path, 25.0, 5.0, others)
    assert squef_check.main(["blow", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    waves = squef_check.read_waves(tmp_path / "waves.txt")
    isel, iunsel = squef_check.program_currents(waves, "r3c7")
    assert isel == pytest.approx(25e-3, rel=1e-3)
    # 90% to 10% of 25 mA on a linear fall to 0.4 mA over 5 ns
    peak, fall = squef_check.blow_fall(waves, "r3c7")
    assert peak == pytest.approx(25e-3, rel=1e-3)
    assert fall == pytest.approx(5e-9 * 20.0 / 24.6, rel=0.02)
    assert iunsel == pytest.approx(75.5e-6, rel=1e-3)
    assert "iunsel_ua = 75.5" in printed


def test_fuse_that_never_blows_fails(tmp_path):
    print("checking that a pulse whose fuse keeps its current until SL falls is refused as a blow")
    blow_case(tmp_path, 25.0, 5.0, {}, blows=False)
    assert squef_check.main(["program", "--dir", str(tmp_path)]) == 0
    assert squef_check.main(["blow", "--dir", str(tmp_path)]) == 1


def test_fuse_that_recovers_fails(tmp_path):
    print("checking that a fuse whose current comes back after its blow is refused")
    blow_case(tmp_path, 25.0, 5.0, {}, again=True)
    assert squef_check.main(["blow", "--dir", str(tmp_path)]) == 1


def test_blow_left_above_a_tenth_fails(tmp_path):
    print("checking that a fall to 5 mA of 25 mA is not a blow")
    blow_case(tmp_path, 25.0, 5.0, {}, left_ma=5.0)
    assert squef_check.main(["blow", "--dir", str(tmp_path)]) == 1


def test_blow_garbled_or_missing_fails(tmp_path):
    print("checking that a blow run with a garbled or missing waveform fails")
    assert squef_check.main(["blow", "--dir", str(tmp_path)]) == 1
    blow_case(tmp_path, 25.0, 5.0, {})
    text = (tmp_path / "waves.txt").read_text().split("\n")
    text[7] = text[7].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(text))
    assert squef_check.main(["blow", "--dir", str(tmp_path)]) == 1


def ramp(moment, start, stop, low, high):
    """low before start, high after stop, a straight line between."""
    share = min(1.0, max(0.0, (moment - start) / (stop - start)))
    return low + share * (high - low)


def brownout_case(folder, vpgm_fall=300e-9, sl_left=0.0, pgmok_fall=200e-9, others_ua=None):
    """r3c7 programmed from 100 ns with WWL3 up from 80 to 320 ns. PGMOK falls at pgmok_fall, the
    pull-up gate rises from 202 ns, SL7 falls from 3.0 V over 205 to 215 ns to sl_left, VPGM falls
    from vpgm_fall, the header gate rises over 250 to 260 ns and the pull-down gate over 300 to 310 ns."""
    fuse_case(folder, 25.0, others_ua or {})
    lines = (folder / "waves.txt").read_text().splitlines()
    extra = ["v(vdd)", "v(xdut.pgmok)", "v(xdut.xarray.sld7)", "v(xdut.xarray.vpgm)", "v(xdut.xarray.hg)",
             "v(xdut.xarray.xsl7.pg)", "v(xdut.xarray.xsl7.ng)"]
    rows = []
    for line in lines[1:]:
        moment = float(line.split()[0])
        values = [3.6, ramp(moment, pgmok_fall, pgmok_fall + 1e-9, 3.6, 0.0),
                  ramp(moment, 95e-9, 100e-9, 0.0, 3.0) if moment < 205e-9 else ramp(moment, 205e-9, 215e-9, 3.0, sl_left),
                  ramp(moment, vpgm_fall, vpgm_fall + 10e-9, 3.6, 0.5), ramp(moment, 250e-9, 260e-9, 0.0, 3.6),
                  ramp(moment, 202e-9, 212e-9, 0.0, 3.6), ramp(moment, 300e-9, 310e-9, 0.0, 3.6)]
        rows.append(line + " " + " ".join(f"{value:.9e}" for value in values))
    (folder / "waves.txt").write_text("\n".join([lines[0] + " " + " ".join(extra)] + rows) + "\n")


@pytest.mark.parametrize("others", [{(2, 7): 30.0, (0, 3): 12.0}, {(2, 7): 12.0, (0, 3): 30.0}])
def test_brownout_driver_takes_sl_down(tmp_path, others, capsys):
    print("checking a brown-out whose SL falls through its driver before the header lets go")
    brownout_case(tmp_path, others_ua=others)
    assert squef_check.main(["brownout", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "sl_down = 1" in printed
    assert "iunsel_ua = 30.0" in printed
    waves = squef_check.read_waves(tmp_path / "waves.txt")
    assert squef_check.brownout_release(waves, "r3c7") == 1


@pytest.mark.parametrize("change", [{"vpgm_fall": 204e-9}, {"sl_left": 0.2}])
def test_brownout_through_the_fuse_or_left_up_is_flagged(tmp_path, change, capsys):
    print(f"checking that {change} gives sl_down = 0")
    brownout_case(tmp_path, **change)
    assert squef_check.main(["brownout", "--dir", str(tmp_path)]) == 0
    assert "sl_down = 0" in capsys.readouterr().out


def test_brownout_without_a_drop_fails(tmp_path):
    print("checking that a run whose PGMOK falls only after the word line fails")
    brownout_case(tmp_path, pgmok_fall=330e-9)
    assert squef_check.main(["brownout", "--dir", str(tmp_path)]) == 1


def test_brownout_missing_node_fails(tmp_path):
    print("checking that a brown-out run without PGMOK saved fails")
    brownout_case(tmp_path)
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    index = lines[0].split().index("v(xdut.pgmok)")
    kept = [" ".join(word for position, word in enumerate(line.split()) if position != index) for line in lines]
    (tmp_path / "waves.txt").write_text("\n".join(kept) + "\n")
    assert squef_check.main(["brownout", "--dir", str(tmp_path)]) == 1


def test_brownout_tail_after_the_word_line(tmp_path, capsys):
    print("checking that a brown-out counts a 60 uA bump 70 ns after its word line falls")
    brownout_case(tmp_path, others_ua={(2, 7): 20.0})
    add_bump(tmp_path, "r1c7", 390e-9, 395e-9, 60e-6)
    assert squef_check.main(["program", "--dir", str(tmp_path)]) == 0
    assert "iunsel_ua = 20.0" in capsys.readouterr().out
    assert squef_check.main(["brownout", "--dir", str(tmp_path)]) == 0
    assert "iunsel_ua = 60.0" in capsys.readouterr().out
