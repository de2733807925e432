"""Block benches for bias, tail and buffer"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Import the package from this checkout without installing it
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from devtank.corners import Corner, corners  # noqa: E402
from devtank.spice import header, run  # noqa: E402

CIRCUITS = ROOT / "circuits"
WORK = ROOT / "build" / "blocks"
RESULT = re.compile(r"^result (\w+) (\S+)\s*$", re.M)

# Crossings of the specification's ranges that the five corners leave out
CROSSINGS = [
    Corner("ss_cold_1v89", "ss", 1.89, -40, "high", "high"),
    Corner("ff_hot_1v71", "ff", 1.71, 85, "low", "low"),
    Corner("ss_hot_rc_low", "ss", 1.71, 85, "low", "low"),
    Corner("ff_cold_rc_high", "ff", 1.89, -40, "high", "high"),
]

# Limits of this bench, as (low, high), and the corners that a limit is held at
LIMITS = {
    "tail_low_ma": (2.755, 3.045),
    "tail_high_ma": (2.375, 2.625),
    "bias_ma": (None, 0.45),
    "vvar_v": (1.40, 1.70),
    "vmid_v": (0.75, 1.25),
    "startup_ns": (None, 3.0),
    "settle_ns": (None, 50.0),
    "out_1v0_v": (0.2, None),
    "out_1v8_v": (0.2, None),
    "off_tail_ua": (None, 1.0),
    "off_buffer_ua": (None, 1.0),
}
HEADROOM_LIMITS = {
    "headroom_low_pct": (None, 2.0),
    "headroom_high_pct": (None, 2.0),
    "margin_mv": (0.0, None),
    "startup_floor_ns": (None, 3.0),
}
HEADROOM_CORNERS = {"ss_hot", "ss_hot_rc_low"}

# Band timing of the enable bench, in ns
BAND_HIGH = 60
BAND_LOW = 130
EN_LOW = 200


def sources(vdd):
    return f"""\
vsupply vdd 0 {vdd}
vbiasdd vddbias vdd 0
vbufdd vddbuf vdd 0
iiref 0 iref 20u
rref iref 0 5meg
ren enpin en 1k
rband bandpin band 1k
"""


def includes():
    return "\n".join(f".include {CIRCUITS / name}.spice" for name in ("bias", "tail", "buffer"))


def enable_deck(each, tail_voltage):
    """Enable edge, band changes and disable, with the tail node held by a source."""
    vdd = each.vdd
    half = vdd / 2
    return f"""bias and tail enable bench
{header(each)}{includes()}
{sources(vdd)}
ven enpin 0 pwl(0 0 5n 0 5.1n {vdd} {EN_LOW}n {vdd} {EN_LOW + 0.1}n 0)
vbandpin bandpin 0 pwl(0 0 {BAND_HIGH}n 0 {BAND_HIGH + 0.1}n {vdd} {BAND_LOW}n {vdd} {BAND_LOW + 0.1}n 0)
xbias vddbias 0 en iref vbn vbc vbuf vvar vmid bias
xtail tail band vbn vbc 0 tail
vtail tail 0 {tail_voltage}
xbuffer vddbuf 0 vdd vdd vbuf outp outn buffer
cloadp outp 0 150f
cloadn outn 0 150f

* varactor gate feeds
rvarp vvar gatep 2meg
rvarn vvar gaten 2meg
cgatep gatep 0 0.5p
cgaten gaten 0 0.5p

* band switch ends, held at vss in the low band and charged from vmid through 20 kOhm in the high band
.model ends_switch sw vt={half} vh=0.1 ron=1 roff=1e12
eband bandlow 0 vol='{vdd} - v(band)'
sendmid far vmid band 0 ends_switch
sendvss far 0 bandlow 0 ends_switch
rendp far endp 20k
rendn far endn 20k
cendp endp 0 0.15p
cendn endn 0 0.15p

.control
tran 5p 250n 0 20p
let itail = -i(vtail)
let ibias = -i(vbiasdd)
let ibuffer = -i(vbufdd)

* enable edge
meas tran ten when v(en)={half} rise=1
meas tran ilow avg itail from=50n to=60n
let level = 0.9 * ilow
meas tran tup when itail=$&level rise=1
meas tran ipeak max itail from=5n to=50n
meas tran ibuffer_on avg ibuffer from=50n to=60n
let buffer_level = 0.9 * ibuffer_on
meas tran tbuffer when ibuffer=$&buffer_level rise=1
meas tran bias_on avg ibias from=50n to=60n
meas tran vvar_on avg v(vvar) from=50n to=60n
meas tran vmid_on avg v(vmid) from=50n to=60n

* band changes
meas tran tband when v(band)={half} rise=1
meas tran ihigh avg itail from={BAND_LOW - 10}n to={BAND_LOW}n
meas tran vmid_high avg v(vmid) from={BAND_LOW - 10}n to={BAND_LOW}n
meas tran vmid_min min v(vmid) from={BAND_HIGH}n to={BAND_LOW}n
let ends_level = 0.99 * vmid_high
meas tran tends when v(endp)=$&ends_level rise=1 from={BAND_HIGH}n
meas tran tband_low when v(band)={half} fall=1 from={BAND_HIGH + 1}n
meas tran ilow_end avg itail from={EN_LOW - 10}n to={EN_LOW}n
let low_level = 0.99 * ilow_end
meas tran tlow when itail=$&low_level rise=1 from={BAND_LOW}n

* disable
meas tran off_tail avg itail from=240n to=250n
meas tran off_bias avg ibias from=240n to=250n
meas tran off_buffer avg ibuffer from=240n to=250n
meas tran vbn_off avg v(vbn) from=240n to=250n
meas tran vbn_min min v(vbn) from={EN_LOW}n to=250n
meas tran vvar_off avg v(vvar) from=240n to=250n
meas tran vmid_off avg v(vmid) from=240n to=250n

echo result ten $&ten
echo result tup $&tup
echo result ilow $&ilow
echo result ipeak $&ipeak
echo result tbuffer $&tbuffer
echo result ibuffer_on $&ibuffer_on
echo result bias_on $&bias_on
echo result vvar_on $&vvar_on
echo result vmid_on $&vmid_on
echo result tband $&tband
echo result ihigh $&ihigh
echo result vmid_high $&vmid_high
echo result vmid_min $&vmid_min
echo result tends $&tends
echo result tband_low $&tband_low
echo result tlow $&tlow
echo result off_tail $&off_tail
echo result off_bias $&off_bias
echo result off_buffer $&off_buffer
echo result vbn_off $&vbn_off
echo result vbn_min $&vbn_min
echo result vvar_off $&vvar_off
echo result vmid_off $&vmid_off
.endc
.end
"""


def headroom_deck(each):
    """Tail current at 0.9 V and 0.45 V in both bands, with each leg's saturation margin."""
    vdd = each.vdd
    steps = []
    for band, level in (("low", 0), ("high", vdd)):
        steps.append(f"alter vbandpin dc={level}")
        for tail_voltage, label in ((0.9, "nominal"), (0.45, "floor")):
            steps += [f"alter vtail dc={tail_voltage}", "op", "let itail = -i(vtail)",
                      f"echo result tail_{band}_{label} $&itail"]
            for device in ("main_current", "main_cascode", "extra_current", "extra_cascode"):
                if band == "high" and device.startswith("extra"):
                    continue
                probe = f"@m.xtail.x{device}.msky130_fd_pr__nfet_01v8"
                steps += [f"let margin = {probe}[vds] - {probe}[vdsat]",
                          f"echo result margin_{band}_{label}_{device} $&margin"]
    control = "\n".join(steps)
    return f"""tail headroom bench
{header(each)}{includes()}
{sources(vdd)}
ven enpin 0 {vdd}
vbandpin bandpin 0 0
xbias vddbias 0 en iref vbn vbc vbuf vvar vmid bias
xtail tail band vbn vbc 0 tail
vtail tail 0 0.9

.control
{control}
.endc
.end
"""


def buffer_deck(each):
    """Buffer at 2.85 GHz with 1.0 V and 1.8 V differential input, and its input capacitance."""
    vdd = each.vdd
    runs = []
    for label, amplitude in (("1v0", 0.5), ("1v8", 0.9)):
        runs.append(f"""alterparam amplitude={amplitude}
reset
tran 2p 6n
let out = v(outp) - v(outn)
let in = v(tp) - v(tn)
let ibuffer = -i(vbufdd)
meas tran out_max_{label} max out from=4n to=6n
meas tran out_min_{label} min out from=4n to=6n
meas tran in_max_{label} max in from=4n to=6n
meas tran in_min_{label} min in from=4n to=6n
meas tran floor_{label} min v(outp) from=4n to=6n
meas tran ibuffer_{label} avg ibuffer from=4n to=6n
echo result out_max_{label} $&out_max_{label}
echo result out_min_{label} $&out_min_{label}
echo result in_max_{label} $&in_max_{label}
echo result in_min_{label} $&in_min_{label}
echo result floor_{label} $&floor_{label}
echo result ibuffer_{label} $&ibuffer_{label}""")
    control = "\n\n".join(runs)
    return f"""buffer bench
{header(each)}{includes()}
{sources(vdd)}
.param amplitude=0.5
ven enpin 0 {vdd}
vbandpin bandpin 0 0
xbias vddbias 0 en iref vbn vbc vbuf vvar vmid bias
xbuffer vddbuf 0 tp tn vbuf outp outn buffer
cloadp outp 0 150f
cloadn outn 0 150f

* tank stand-in, 50 Ohm a side
vtp tpsource 0 dc {vdd} ac 0.5 sin({vdd} {{amplitude}} 2.85g)
vtn tnsource 0 dc {vdd} ac 0.5 180 sin({vdd} {{-amplitude}} 2.85g)
rtp tpsource tp 50
rtn tnsource tn 50

.control
op
let outp_dc = v(outp)
echo result outp_dc $&outp_dc
ac lin 1 2.4g 2.4g
let cin = imag(-i(vtp) / v(tp)) / (2 * pi * 2.4e9)
echo result cin $&cin

{control}
.endc
.end
"""


def simulate(job):
    each, name, deck = job
    folder = WORK / f"{name}_{each.name}"
    log = run(deck, folder, name)
    found = {key: float(value) for key, value in RESULT.findall(log)}
    if not found:
        raise RuntimeError(f"{folder}: no results in the log")
    print(f"  {name} at {each.name} done", flush=True)
    return each.name, name, found


def figures(found):
    """Figures of one corner, in the units of their names."""
    enable, headroom, buffer = found["enable"], found["headroom"], found["buffer"]
    table = {
        "tail_low_ma": enable["ilow"] * 1e3,
        "tail_high_ma": enable["ihigh"] * 1e3,
        "bias_ma": enable["bias_on"] * 1e3,
        "vvar_v": enable["vvar_on"],
        "vmid_v": enable["vmid_on"],
        "startup_ns": (enable["tup"] - enable["ten"]) * 1e9,
        "overshoot_pct": 100 * (enable["ipeak"] / enable["ilow"] - 1),
        "buffer_on_ns": (enable["tbuffer"] - enable["ten"]) * 1e9,
        "settle_ns": (enable["tends"] - enable["tband"]) * 1e9,
        "vmid_dip_mv": (enable["vmid_high"] - enable["vmid_min"]) * 1e3,
        "band_low_ns": (enable["tlow"] - enable["tband_low"]) * 1e9,
        "headroom_low_pct": 100 * (1 - headroom["tail_low_floor"] / headroom["tail_low_nominal"]),
        "headroom_high_pct": 100 * (1 - headroom["tail_high_floor"] / headroom["tail_high_nominal"]),
        "margin_mv": 1e3 * min(value for key, value in headroom.items() if key.startswith("margin_")),
        "out_1v0_v": (buffer["out_max_1v0"] - buffer["out_min_1v0"]) / 2,
        "out_1v8_v": (buffer["out_max_1v8"] - buffer["out_min_1v8"]) / 2,
        "in_1v0_v": (buffer["in_max_1v0"] - buffer["in_min_1v0"]) / 2,
        "in_1v8_v": (buffer["in_max_1v8"] - buffer["in_min_1v8"]) / 2,
        "out_dc_v": buffer["outp_dc"],
        "out_floor_1v8_v": buffer["floor_1v8"],
        "buffer_ma": buffer["ibuffer_1v0"] * 1e3,
        "buffer_1v8_ma": buffer["ibuffer_1v8"] * 1e3,
        "cin_ff": buffer["cin"] * 1e15,
        "off_total_ua": (enable["off_tail"] + enable["off_bias"] + enable["off_buffer"]) * 1e6,
        "off_bias_ua": enable["off_bias"] * 1e6,
        "off_tail_ua": enable["off_tail"] * 1e6,
        "off_buffer_ua": enable["off_buffer"] * 1e6,
        "vbn_off_mv": enable["vbn_off"] * 1e3,
        "vbn_min_mv": enable["vbn_min"] * 1e3,
        "vvar_off_v": enable["vvar_off"],
        "vmid_off_v": enable["vmid_off"],
    }
    if "enable_floor" in found:
        floor = found["enable_floor"]
        table["startup_floor_ns"] = (floor["tup"] - floor["ten"]) * 1e9
        table["tail_low_floor_ma"] = floor["ilow"] * 1e3
    return table


def check(name, table):
    """Failures of one corner against the bench's limits."""
    limits = dict(LIMITS)
    if name in HEADROOM_CORNERS:
        limits.update(HEADROOM_LIMITS)
    failures = []
    for key, (low, high) in limits.items():
        value = table[key]
        if (low is not None and value < low) or (high is not None and value > high):
            failures.append(f"{key} = {value:.4g} at {name}, limits {low} to {high}")
    if table["out_1v8_v"] < table["out_1v0_v"]:
        failures.append(f"out_1v8_v below out_1v0_v at {name}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--crossings", action="store_true", help="run the crossings instead of the corners")
    arguments = parser.parse_args()
    chosen = CROSSINGS if arguments.crossings else corners()
    if arguments.corner:
        chosen = [each for each in chosen if each.name in arguments.corner]
        if not chosen:
            sys.exit(f"no corner named {', '.join(arguments.corner)}")

    # Build the decks
    jobs = []
    for each in chosen:
        jobs.append((each, "enable", enable_deck(each, 0.9)))
        jobs.append((each, "headroom", headroom_deck(each)))
        jobs.append((each, "buffer", buffer_deck(each)))
        if each.name in HEADROOM_CORNERS:
            jobs.append((each, "enable_floor", enable_deck(each, 0.45)))

    # Run two decks at a time
    print(f"running {len(jobs)} decks in {WORK}", flush=True)
    found = {each.name: {} for each in chosen}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, deck, results in pool.map(simulate, jobs):
            found[name][deck] = results

    # Print the table
    tables = {name: figures(results) for name, results in found.items()}
    keys = list(dict.fromkeys(key for table in tables.values() for key in table))
    width = max(14, *(len(name) + 2 for name in tables))
    print(f"{'figure':<20}" + "".join(f"{name:>{width}}" for name in tables))
    for key in keys:
        cells = (f"{tables[name][key]:.4g}" if key in tables[name] else "-" for name in tables)
        print(f"{key:<20}" + "".join(f"{cell:>{width}}" for cell in cells))

    # Hold the figures to the limits
    failures = [failure for name, table in tables.items() for failure in check(name, table)]
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        sys.exit(1)
    print("every figure within the bench's limits")


if __name__ == "__main__":
    main()
