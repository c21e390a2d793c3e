import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lagrailwatch.cpu import command_seconds, figure_line

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

TRIM_TEMPERATURE = 27
HOLD_TEMPERATURES = (-20, 85)

CIRCUIT = """
.include "{header}"
.include "{netlist}"
.include "{root}/benches/fixture.sp"
.include "{root}/cells/lagrailwatch.sp"

Vrail rail_source 0 pwl({rail})
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Ven en_source 0 1.8
xen en_source en vdd 0 pin_driver
Vhyst hyst_source 0 pwl({hyst})
xhyst hyst_source hyst_sel vdd 0 pin_driver
Vtester_preset tester_preset 0 pwl({preset})
{pins}
xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov lagrailwatch
xcmp_load cmp_out cmp_sensed vdd 0 sensed_output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n por_sensed vdd 0 sensed_output_load
xovcmp_load ovcmp_out ovcmp_sensed vdd 0 sensed_output_load
xov_load ov vdd 0 output_load
"""

LOGIC = """
* The logic's 2 MHz clock is a digital oscillator, because it reaches only the trim logic in
* Icarus, and each corner of an analog clock source was a breakpoint that cost the whole macro
* about 20 time points.
Vclock_control clock_control 0 0
Aclock clock_control clock_d oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[2e6 2e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
Vstart start_source 0 pwl({start})
Rstart start_source start 1k
Cstart start 0 20f
* target rises between the two searches, so the brown-out code is searched first
Vtarget target 0 pwl({target})
Vload_store load_store 0 0
Vstore4 store4 0 0
Vstore3 store3 0 0
Vstore2 store2 0 0
Vstore1 store1 0 0
Vstore0 store0 0 0
Vovstore ovstore 0 0
Adigitise [por_sensed start target cmp_sensed ovcmp_sensed tester_preset load_store store4 store3 store2 store1 store0
+ ovstore ovstore ovstore ovstore ovstore]
+ [por_d start_d target_d cmp_d ovcmp_d tester_preset_d load_d store4_d store3_d store2_d store1_d store0_d
+ ovstore4_d ovstore3_d ovstore2_d ovstore1_d ovstore0_d] digitise
.model digitise adc_bridge(in_low=0.7 in_high=0.7)
Atrim [clock_d por_d start_d target_d cmp_d ovcmp_d tester_preset_d load_d store4_d store3_d store2_d store1_d store0_d
+ ovstore4_d ovstore3_d ovstore2_d ovstore1_d ovstore0_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d ovtrim4_d ovtrim3_d ovtrim2_d ovtrim1_d ovtrim0_d preset_d done_d] harness
* The logic's outputs leave 250 ns after the event that makes them, longer than the largest time
* step, so that d_cosim never has to cut back a step that has already passed a clock edge.
.model harness d_cosim delay=250n simulation="ivlng" sim_args=["trim_harness.vvp"]
Adrive [trim4_d trim3_d trim2_d trim1_d trim0_d ovtrim4_d ovtrim3_d ovtrim2_d ovtrim1_d ovtrim0_d preset_d done_d]
+ [trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic ovtrim4_logic ovtrim3_logic ovtrim2_logic ovtrim1_logic
+ ovtrim0_logic preset_logic done] drive
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
Rdone done 0 1meg
xtrim4 trim4_logic trim4 vdd 0 pin_driver
xtrim3 trim3_logic trim3 vdd 0 pin_driver
xtrim2 trim2_logic trim2 vdd 0 pin_driver
xtrim1 trim1_logic trim1 vdd 0 pin_driver
xtrim0 trim0_logic trim0 vdd 0 pin_driver
xovtrim4 ovtrim4_logic ovtrim4 vdd 0 pin_driver
xovtrim3 ovtrim3_logic ovtrim3 vdd 0 pin_driver
xovtrim2 ovtrim2_logic ovtrim2 vdd 0 pin_driver
xovtrim1 ovtrim1_logic ovtrim1 vdd 0 pin_driver
xovtrim0 ovtrim0_logic ovtrim0 vdd 0 pin_driver
xpreset preset_logic preset vdd 0 pin_driver
"""

STORE = """
* the store drives the trim pins as in use, and the tester drives preset
Vstore4 store4 0 {store4}
Vstore3 store3 0 {store3}
Vstore2 store2 0 {store2}
Vstore1 store1 0 {store1}
Vstore0 store0 0 {store0}
xtrim4 store4 trim4 vdd 0 pin_driver
xtrim3 store3 trim3 vdd 0 pin_driver
xtrim2 store2 trim2 vdd 0 pin_driver
xtrim1 store1 trim1 vdd 0 pin_driver
xtrim0 store0 trim0 vdd 0 pin_driver
Vovstore4 ovstore4 0 {ovstore4}
Vovstore3 ovstore3 0 {ovstore3}
Vovstore2 ovstore2 0 {ovstore2}
Vovstore1 ovstore1 0 {ovstore1}
Vovstore0 ovstore0 0 {ovstore0}
xovtrim4 ovstore4 ovtrim4 vdd 0 pin_driver
xovtrim3 ovstore3 ovtrim3 vdd 0 pin_driver
xovtrim2 ovstore2 ovtrim2 vdd 0 pin_driver
xovtrim1 ovstore1 ovtrim1 vdd 0 pin_driver
xovtrim0 ovstore0 ovtrim0 vdd 0 pin_driver
xpreset tester_preset preset vdd 0 pin_driver
"""

SAVED = ("save v(vdd) v(rst_n) v(ov) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(ovtrim4) v(ovtrim3) v(ovtrim2) "
         "v(ovtrim1) v(ovtrim0) v(xdut.xcore.tap) v(xdut.xovcore.tap)")

# ngspice cuts trtol from 7 to 1 for the whole circuit when it holds XSPICE devices. The bridges
# carry only clocked and static levels, so the search keeps the 7 of the bench's other decks.
TRIM_RUN = """
.control
set xtrtol=7
{saved} v(done)
option temp={temperature}
tran 200n 436u
meas tran untrimmed_trip_v find v(vdd) when v(rst_n)=0.75 fall=1 from=52u to=112u
meas tran done_level find v(done) at=165u
{bits}
meas tran trip_fall_v find v(vdd) when v(rst_n)=0.75 fall=1 from=169u to=229u
{hysteresis}
meas tran ov_untrimmed_trip_v find v(vdd) when v(ov)=1 rise=1 from=248u to=308u
meas tran ov_done_level find v(done) at=358u
{ov_bits}
meas tran ov_trip_v find v(vdd) when v(ov)=1 rise=1 from=364u to=424u
{ov_hysteresis}
.endc
.end
"""

HOLD_RUN = """
option temp={temperature}
tran 200n 204u
{bits}
meas tran trip_fall_v{suffix} find v(vdd) when v(rst_n)=0.75 fall=1 from=53u to=113u
{hysteresis}
{ov_bits}
meas tran ov_trip_v{suffix} find v(vdd) when v(ov)=1 rise=1 from=132u to=192u
{ov_hysteresis}
"""

HYSTERESIS_NAMES = ["rail_off", "tap_off", "rail_on", "tap_on0", "tap_on1"]
BIT_NAMES = ["bit4", "bit3", "bit2", "bit1", "bit0"]
OV_HYSTERESIS_NAMES = ["ov_rail", "ov_tap_off", "ov_tap_on"]
OV_BIT_NAMES = ["ovbit4", "ovbit3", "ovbit2", "ovbit1", "ovbit0"]


def suffix(temperature):
    """The ending of a held figure's name, so that the two holds of one log are told apart."""
    return f"_m{-temperature}" if temperature < 0 else f"_p{temperature}"


def hold_names(temperature):
    names = BIT_NAMES + ["trip_fall_v"] + HYSTERESIS_NAMES + OV_BIT_NAMES + ["ov_trip_v"] + OV_HYSTERESIS_NAMES
    return [name + suffix(temperature) for name in names]


def bit_measures(time, ending="", prefix=""):
    return "\n".join(f"meas tran {prefix}bit{bit}{ending} find v({prefix}trim{bit}) at={time}" for bit in (4, 3, 2, 1, 0))


def ov_hysteresis_measures(off_time, on_time, ending=""):
    return "\n".join([f"meas tran ov_rail{ending} find v(vdd) at={off_time}",
                      f"meas tran ov_tap_off{ending} find v(xdut.xovcore.tap) at={off_time}",
                      f"meas tran ov_tap_on{ending} find v(xdut.xovcore.tap) at={on_time}"])


def hysteresis_measures(off_time, on_times, ending=""):
    lines = [f"meas tran rail_off{ending} find v(vdd) at={off_time}", f"meas tran tap_off{ending} find v(xdut.xcore.tap) at={off_time}",
             f"meas tran rail_on{ending} find v(vdd) at={on_times[0]}"]
    lines += [f"meas tran tap_on{preset}{ending} find v(xdut.xcore.tap) at={time}" for preset, time in enumerate(on_times)]
    return "\n".join(lines)


def static_ov_hysteresis_mv(rail, tap_off, tap_on):
    """Fall of the overvoltage exit trip from the tap with the source off and on at one rail."""
    if not 0 < tap_off < rail or not 0 < tap_on < rail:
        raise MeasurementError(f"overvoltage tap readings {tap_off}, {tap_on} do not fit the rail {rail}")
    return (tap_on - tap_off) / tap_off * rail * 1000


def static_hysteresis_mv(rail_off, tap_off, rail_on, tap_on):
    """Rising less falling trip from the tap with the sink off and on, referred to the rail."""
    if not 0 < tap_off < rail_off or not 0 < tap_on < rail_on:
        raise MeasurementError(f"tap readings {tap_off}, {tap_on} do not fit rails {rail_off}, {rail_on}")
    return (rail_on - tap_on * rail_off / tap_off) * 1000


class MeasurementError(RuntimeError):
    pass


def read_values(text, names):
    """The named figures of an ngspice log. A missing, repeated, failed or garbled figure raises."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            name, word = match[1].lower(), match[2]
            if not NUMBER.fullmatch(word):
                raise MeasurementError(f"{match[1]} is not a number: {word!r}")
            if name in found:
                raise MeasurementError(f"{name} is printed twice")
            found[name] = float(word)
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\w+)|meas\w*\s+\w+\s+(\w+)\s.*failed!)", text)
    failed = {(first or second).lower() for first, second in failed}
    missing = [name for name in names if name not in found or name in failed]
    if missing:
        raise MeasurementError("no figure for " + ", ".join(missing))
    return found


def held_readings(found, temperature):
    """The figures of one hold under their plain names."""
    ending = suffix(temperature)
    names = BIT_NAMES + ["trip_fall_v"] + HYSTERESIS_NAMES + OV_BIT_NAMES + ["ov_trip_v"] + OV_HYSTERESIS_NAMES
    return {name: found[name + ending] for name in names}


def code_from_bits(levels, rail):
    """Two's-complement code from the five pin levels, MSB first, each compared with half the rail."""
    if len(levels) != 5:
        raise MeasurementError(f"five trim bits expected, got {len(levels)}")
    for level in levels:
        if not -0.1 * rail <= level <= 1.1 * rail or abs(level - rail / 2) < 0.2 * rail:
            raise MeasurementError(f"trim pin at {level:.3f} V is no logic level on a {rail:.3f} V rail")
    unsigned = sum(1 << (4 - position) for position, level in enumerate(levels) if level > rail / 2)
    return unsigned - 32 if unsigned > 15 else unsigned


def bits_from_code(code):
    if not -16 <= code <= 15:
        raise ValueError(f"trim code {code} is outside -16..15")
    unsigned = code & 0x1F
    return [(unsigned >> (4 - position)) & 1 for position in range(5)]


def pwl(points):
    return " ".join(f"{time}u {level}" for time, level in points)


def trim_deck(header, netlist, vdd):
    # The overvoltage part follows the brown-out part from 245 us: the untrimmed trip on a rise at
    # 3 mV/us, the search with the rail forced to 2.10 V, the trimmed trip on a rise at 1 mV/us from
    # 2.07 V, and the source's static shift at 2.14 V.
    rail = pwl([(0, 0), (10, vdd), (50, vdd), (51, 1.56), (52, 1.56), (112, 1.44), (113, 1.50), (166, 1.50),
                (167, 1.53), (169, 1.53), (229, 1.47), (245, 1.47), (246, 2.02), (248, 2.02), (308, 2.20),
                (309, 2.10), (359, 2.10), (360, 2.07), (364, 2.07), (424, 2.13), (425, 2.14)])
    start = pwl([(0, 0), (116, 0), (116.005, 1.8), (118, 1.8), (118.005, 0), (311, 0), (311.005, 1.8), (313, 1.8),
                 (313.005, 0)])
    target = pwl([(0, 0), (308, 0), (308.005, 1.8)])
    preset = pwl([(0, 0), (49.5, 0), (49.505, 1.8), (52, 1.8), (52.005, 0), (165.5, 0), (165.505, 1.8), (169, 1.8), (169.005, 0),
                  (245.5, 0), (245.505, 1.8), (248, 1.8), (248.005, 0), (359.5, 0), (359.505, 1.8), (364, 1.8), (364.005, 0),
                  (425, 0), (425.005, 1.8), (428, 1.8), (428.005, 0)])
    hyst = pwl([(0, 0), (237, 0), (237.005, 1.8)])
    logic = LOGIC.format(start=start, target=target)
    circuit = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, rail=rail, preset=preset, hyst=hyst, pins=logic)
    run = TRIM_RUN.format(saved=SAVED, temperature=TRIM_TEMPERATURE, bits=bit_measures("165u"),
                          hysteresis=hysteresis_measures("168.9u", ["236.5u", "244.5u"]),
                          ov_bits=bit_measures("358u", prefix="ov"), ov_hysteresis=ov_hysteresis_measures("427.9u", "435.5u"))
    return f"* trim search at {TRIM_TEMPERATURE} C\n" + circuit + run


def hold_deck(header, netlist, vdd, code, ov_code, temperatures):
    rail = pwl([(0, 0), (10, vdd), (50, vdd), (51, 1.53), (53, 1.53), (113, 1.47), (129, 1.47), (130, 2.07), (132, 2.07),
                (192, 2.13), (193, 2.14)])
    preset = pwl([(0, 0), (49.5, 0), (49.505, 1.8), (53, 1.8), (53.005, 0), (129.5, 0), (129.505, 1.8), (132, 1.8),
                  (132.005, 0), (193, 0), (193.005, 1.8), (196, 1.8), (196.005, 0)])
    levels = {f"store{4 - position}": 1.8 * bit for position, bit in enumerate(bits_from_code(code))}
    levels.update({f"ovstore{4 - position}": 1.8 * bit for position, bit in enumerate(bits_from_code(ov_code))})
    hyst = pwl([(0, 0), (121, 0), (121.005, 1.8)])
    circuit = CIRCUIT.format(header=header, netlist=netlist, root=ROOT, rail=rail, preset=preset, hyst=hyst,
                             pins=STORE.format(**levels))
    runs = [HOLD_RUN.format(temperature=temperature, suffix=suffix(temperature),
                            bits=bit_measures("52u", suffix(temperature)), ov_bits=bit_measures("52u", suffix(temperature), "ov"),
                            hysteresis=hysteresis_measures("52.9u", ["120.5u", "128.5u"], suffix(temperature)),
                            ov_hysteresis=ov_hysteresis_measures("195.9u", "203.5u", suffix(temperature)))
            for temperature in temperatures]
    held = ", ".join(f"{temperature} C" for temperature in temperatures)
    return f"* trim codes {code} and {ov_code} held at {held}\n" + circuit + "\n.control\n" + SAVED + "\n" + "".join(runs) + ".endc\n.end\n"


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b(?!: measure)|simulation\(s\) aborted|Timestep too small", log):
        raise MeasurementError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return log


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # ngspice lower-cases the path in sim_args, so the logic is linked in beside the decks
    logic = folder / "trim_harness.vvp"
    logic.unlink(missing_ok=True)
    logic.symlink_to(ROOT / "build" / "rtl" / "trim_harness.vvp")

    names = (["untrimmed_trip_v", "done_level"] + BIT_NAMES + ["trip_fall_v"] + HYSTERESIS_NAMES
             + ["ov_untrimmed_trip_v", "ov_done_level"] + OV_BIT_NAMES + ["ov_trip_v"] + OV_HYSTERESIS_NAMES)
    trimmed = read_values(simulate(folder, "trim_27", trim_deck(header, netlist, vdd)), names)
    if trimmed["done_level"] < 0.75 or trimmed["ov_done_level"] < 0.75:
        raise MeasurementError("a search never raised done")
    code = code_from_bits([trimmed[f"bit{bit}"] for bit in (4, 3, 2, 1, 0)], 1.50)
    ov_code = code_from_bits([trimmed[f"ovbit{bit}"] for bit in (4, 3, 2, 1, 0)], 2.10)

    # The Icarus logic allows one analysis in an ngspice process, and the holds need no logic, so
    # both holds run in a second process. Its transistors come in the same order with the same
    # seed, so it draws the same mismatch as the search.
    names = [name for temperature in HOLD_TEMPERATURES for name in hold_names(temperature)]
    found = read_values(simulate(folder, "hold", hold_deck(header, netlist, vdd, code, ov_code, HOLD_TEMPERATURES)), names)
    readings = {TRIM_TEMPERATURE: trimmed}
    for temperature in HOLD_TEMPERATURES:
        held = held_readings(found, temperature)
        if code_from_bits([held[name] for name in BIT_NAMES], 1.53) != code:
            raise MeasurementError(f"the held code changed at {temperature} C")
        if code_from_bits([held[name] for name in OV_BIT_NAMES], 1.53) != ov_code:
            raise MeasurementError(f"the held overvoltage code changed at {temperature} C")
        readings[temperature] = held

    print(f"trim_code = {code}")
    print(f"untrimmed_trip_v = {trimmed['untrimmed_trip_v']:.5f}")
    for temperature in (-20, 27, 85):
        print(f"trip_fall_v = {readings[temperature]['trip_fall_v']:.5f}")
    for temperature in (-20, 27, 85):
        reading = readings[temperature]
        for preset in (0, 1):
            hysteresis = static_hysteresis_mv(reading["rail_off"], reading["tap_off"], reading["rail_on"], reading[f"tap_on{preset}"])
            print(f"sampled_hysteresis_mv = {hysteresis:.2f}")
    print(f"ov_trim_code = {ov_code}")
    print(f"ov_untrimmed_trip_v = {trimmed['ov_untrimmed_trip_v']:.5f}")
    for temperature in (-20, 27, 85):
        print(f"ov_trip_v = {readings[temperature]['ov_trip_v']:.5f}")
    for temperature in (-20, 27, 85):
        reading = readings[temperature]
        hysteresis = static_ov_hysteresis_mv(reading["ov_rail"], reading["ov_tap_off"], reading["ov_tap_on"])
        print(f"ov_sampled_hysteresis_mv = {hysteresis:.2f}")
    print(figure_line(command_seconds()))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
