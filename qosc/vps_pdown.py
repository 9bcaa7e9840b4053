import math
import os
import sys
from pathlib import Path

from qosc.measure import MIN_AMPLITUDE_V, MeasureError, clip, environment_number, mean, read_wave, tone, wrap_degrees
from qosc.model_bench import BenchError, ngspice, transistor_header
from qosc.vps_bench import (DRIVE_CM_V, DRIVE_V, RAMP_S, RF_CM_V, RF_OHM, RF_PEAK_V, SOURCE_OHM, code_table,
                            select_sources)
from qosc.vps_measure import mixer_phase

FREQ = 300e6
WAKE_S = 5e-6
CYCLES = 8
POINTS_PER_CYCLE = 50

# Time step from the truncation-error rule (trtol 0.05), not a fixed 50
# points a cycle, so that it grows to MAX_STEP_S in power-down and in the
# wake, where there is no signal. The driven stretches take about 140 points
# a cycle.
TRTOL = 0.05
MAX_STEP_S = 20e-9

# Guards: the reference must be settled and the power-down current flat
MAX_REFERENCE_DRIFT_DEG = 0.1
MAX_REFERENCE_DRIFT_DB = 0.05
MAX_CURRENT_DRIFT = 0.05
CURRENT_FLOOR_A = 1e-9

# Sequence: the drive ramps in over the bench's RAMP_S and the reference
# window ends DRIVE_LEAD_S later, just before pd rises. pd stays high long
# enough for the leakage to settle, and falls on a whole cycle. The drive
# returns DRIVE_LEAD_S before the wake window ends, WAKE_S after pd falls.
DRIVE_LEAD_S = 100e-9
PD_HOLD_S = 1.5e-6
PD_EDGE_S = 0.1e-9
PD_OHM = 200
CURRENT_WINDOW_S = 0.3e-6
EDGE_GUARD_S = 1e-9

# iref_ps from a PMOS mirror on a supply of its own at vdd, as in the
# source's pdown bench, so an open path in power-down shows as pin current
MIRROR_REFERENCE_A = 20e-6

COLUMNS = ("vps", "psp", "psn", "ifi", "ifq", "idd", "iddd", "iref", "vb", "vbn", "vgp")


# CODE

def busiest_code(table):
    """The code with the most selects and signs high, lowest first among equals."""
    def load(code):
        entry = table[code]
        return sum(entry["isel"]) + sum(entry["qsel"]) + entry["i_neg"] + entry["q_neg"]
    return max(sorted(table), key=load)


# DECK

def schedule(freq=FREQ):
    """pd's edges, each at its middle, the drive's return and the end of the wake window."""
    period = 1 / freq
    pd_rise = DRIVE_LEAD_S + EDGE_GUARD_S + PD_EDGE_S / 2
    pd_fall = math.ceil((pd_rise + PD_HOLD_S) * freq) * period
    wake_end = pd_fall + WAKE_S
    return {"reference_end": DRIVE_LEAD_S, "pd_rise": pd_rise, "pd_fall": pd_fall,
            "drive_return": wake_end - DRIVE_LEAD_S, "stop": wake_end + period}


def write_deck(folder, table, code, vdd, vdd_d):
    period = 1 / FREQ
    events = schedule()
    step = period / POINTS_PER_CYCLE
    half = PD_EDGE_S / 2
    rise, fall, back = events["pd_rise"], events["pd_fall"], events["drive_return"]
    pd_points = f"0 0 {rise - half:.6g} 0 {rise + half:.6g} {vdd} {fall - half:.6g} {vdd} {fall + half:.6g} 0"
    envelope = (f"0 0 {RAMP_S:.6g} 1 {rise:.6g} 1 {rise + RAMP_S:.6g} 0 {back:.6g} 0 "
                f"{back + RAMP_S:.6g} 1")
    selects = " ".join([f"isel{k}" for k in range(32)] + [f"qsel{k}" for k in range(32)])
    deck = folder / "pdown.sp"
    deck.write_text(f"""* phase shifter power-down and wake at {FREQ / 1e6:g} MHz, code {code}
{transistor_header(folder)}vvdd vdd 0 {vdd}
vvdd_d vdd_d 0 {vdd_d}
vmirror vmir 0 {vdd}
iiref0 dref 0 {MIRROR_REFERENCE_A}
xmref dref dref vmir vmir sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
xmout irefo dref vmir vmir sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
viref irefo iref_ps 0
vpd pd_src 0 pwl({pd_points})
rpd pd_src pd {PD_OHM}

* DRIVE
* The source shares pd and restarts only after its own wake, so its outputs
* hold their common mode with no signal from pd rising until late in the
* wake. Holding the common mode leaves the coupling capacitors charged while
* the gate lines sit at vss, the harder case for the wake. The drive and the
* RF tones return on a whole cycle with the same ramp and lead as at the
* start, so the reference and wake windows see the same coupling transient,
* and with no signal in between the time step can grow.
venv env 0 pwl({envelope})
bip sip 0 v = {DRIVE_CM_V} + {DRIVE_V / 2} * v(env) * sin(2 * pi * {FREQ} * time)
bin sin 0 v = {DRIVE_CM_V} - {DRIVE_V / 2} * v(env) * sin(2 * pi * {FREQ} * time)
bqp sqp 0 v = {DRIVE_CM_V} - {DRIVE_V / 2} * v(env) * cos(2 * pi * {FREQ} * time)
bqn sqn 0 v = {DRIVE_CM_V} + {DRIVE_V / 2} * v(env) * cos(2 * pi * {FREQ} * time)
rip sip lo_ip {SOURCE_OHM}
rin sin lo_in {SOURCE_OHM}
rqp sqp lo_qp {SOURCE_OHM}
rqn sqn lo_qn {SOURCE_OHM}
xlo lo_ip lo_in lo_qp lo_qn 0 mixer_gates

* SELECTS
{select_sources(table, [code], [0.0], vdd_d)}
.options klu trtol={TRTOL}
xdut vdd vdd_d 0 iref_ps pd lo_ip lo_in lo_qp lo_qn ps_p ps_n i_neg q_neg {selects} vps

* MIXER LOAD
brfi rfi_src 0 v = {RF_CM_V} + {RF_PEAK_V} * v(env) * sin(2 * pi * {FREQ} * time)
brfq rfq_src 0 v = {RF_CM_V} - {RF_PEAK_V} * v(env) * cos(2 * pi * {FREQ} * time)
rrfi rfi_src rf_i {RF_OHM}
rrfq rfq_src rf_q {RF_OHM}
xmixi ps_p ps_n rf_i if_ip if_in 0 mixer_if
xmixq ps_p ps_n rf_q if_qp if_qn 0 mixer_if
cwp ps_p 0 20f
cwn ps_n 0 20f

.control
set wr_singlescale
set wr_vecnames
save ps_p ps_n if_ip if_in if_qp if_qn vvdd#branch vvdd_d#branch viref#branch xdut.vb xdut.vbn xdut.g_ip
tran {step:.6g} {events['stop']:.6g} 0 {MAX_STEP_S:.6g}
let vps = v(ps_p) - v(ps_n)
let psp = v(ps_p)
let psn = v(ps_n)
let ifi = v(if_ip) - v(if_in)
let ifq = v(if_qp) - v(if_qn)
let idd = -i(vvdd)
let iddd = -i(vvdd_d)
let iref = i(viref)
let vb = v(xdut.vb)
let vbn = v(xdut.vbn)
let vgp = v(xdut.g_ip)
wrdata pdown.txt {' '.join(COLUMNS)}
.endc
.end
""")
    return deck, events


# MEASUREMENT

def window_figures(wave, freq, t0, t1):
    """Lag through the mixers and the fundamental of ps over one window."""
    lag, _ = mixer_phase(wave["time"], wave["ifi"], wave["ifq"], t0, t1)
    return lag, abs(tone(wave["time"], wave["vps"], freq, t0, t1))


def wake_figures(wave, events, freq=FREQ, cycles=CYCLES, wake=WAKE_S, window=CURRENT_WINDOW_S):
    t = wave["time"]
    span = cycles / freq
    reference_end, pd_rise, pd_fall = events["reference_end"], events["pd_rise"], events["pd_fall"]
    wake_end = pd_fall + wake
    if not t[0] + 2 * span <= reference_end < pd_rise < pd_fall - window - EDGE_GUARD_S:
        raise MeasureError(f"reference end {reference_end:g} s, pd rising at {pd_rise:g} s and falling at "
                           f"{pd_fall:g} s leave no room for the reference and current windows")
    if t[-1] < wake_end:
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the wake window ends at {wake_end:g} s")

    # reference, settled running
    reference_lag, reference_amp = window_figures(wave, freq, reference_end - span, reference_end)
    earlier_lag, earlier_amp = window_figures(wave, freq, reference_end - 2 * span, reference_end - span)
    if not min(reference_amp, earlier_amp) > MIN_AMPLITUDE_V:
        raise MeasureError(f"no signal on ps before power-down: {1e3 * reference_amp:.3g} mV")
    drift_deg = abs(wrap_degrees(reference_lag - earlier_lag))
    drift_db = abs(20 * math.log10(reference_amp / earlier_amp))
    if drift_deg > MAX_REFERENCE_DRIFT_DEG or drift_db > MAX_REFERENCE_DRIFT_DB:
        raise MeasureError(f"the reference is not settled: {drift_deg:.3g} deg and {drift_db:.3g} dB between its "
                           f"window and the one before, limits {MAX_REFERENCE_DRIFT_DEG} deg and "
                           f"{MAX_REFERENCE_DRIFT_DB} dB")

    # power-down current once settled
    # The window ends a little before pd falls, which the interpolation would reach.
    current = wave["idd"] + wave["iddd"] + wave["iref"]
    end = pd_fall - EDGE_GUARD_S
    middle = end - window / 2
    pd_current = mean(t, current, end - window, end)
    current_drift = abs(mean(t, current, middle, end) - mean(t, current, end - window, middle))
    if current_drift > max(MAX_CURRENT_DRIFT * abs(pd_current), CURRENT_FLOOR_A):
        raise MeasureError(f"the power-down current is not settled: {1e6 * current_drift:.3g} uA between the "
                           f"halves of its window, mean {1e6 * pd_current:.3g} uA")

    def highest(name):
        return clip(t, wave[name], end - window, end)[1].max()

    # wake, over whole cycles ending at the limit
    wake_lag, wake_amp = window_figures(wave, freq, wake_end - span, wake_end)
    if not wake_amp > MIN_AMPLITUDE_V:
        raise MeasureError(f"no signal on ps {1e6 * wake:.3g} us after pd falls: {1e3 * wake_amp:.3g} mV")

    return {
        "pd_current_ua": 1e6 * pd_current,
        "wake_phase_err_deg": abs(wrap_degrees(wake_lag - reference_lag)),
        "wake_amp_err_db": abs(20 * math.log10(wake_amp / reference_amp)),
        "pd_vdd_ua": 1e6 * mean(t, wave["idd"], end - window, end),
        "pd_vdd_d_ua": 1e6 * mean(t, wave["iddd"], end - window, end),
        "pd_iref_ua": 1e6 * mean(t, wave["iref"], end - window, end),
        "pd_current_drift_ua": 1e6 * current_drift,
        "pd_ps_high_mv": 1e3 * max(highest("psp"), highest("psn")),
        "pd_vb_mv": 1e3 * highest("vb"),
        "pd_vbn_mv": 1e3 * highest("vbn"),
        "reference_lag_deg": reference_lag,
        "reference_amp_mv": 1e3 * reference_amp,
        "reference_drift_deg": drift_deg,
        "reference_drift_db": drift_db,
        "wake_lag_deg": wake_lag,
        "wake_amp_mv": 1e3 * wake_amp,
    }


# MAIN

def supplies():
    """vdd of the corner, and vdd_d, which is vdd unless the corner gives its own."""
    try:
        vdd = environment_number("SIGNOFF_VDD")
        vdd_d = environment_number("SIGNOFF_VDD_D") if "SIGNOFF_VDD_D" in os.environ else vdd
    except MeasureError as error:
        raise BenchError(str(error))
    for name, value in (("SIGNOFF_VDD", vdd), ("SIGNOFF_VDD_D", vdd_d)):
        if not 1.0 < value < 2.2:
            raise BenchError(f"{name} must lie between 1 and 2.2 V, not {value:g}")
    return vdd, vdd_d


def main():
    try:
        vdd, vdd_d = supplies()
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise BenchError("SIGNOFF_DIR is not set or not a folder")
        folder = Path(folder)
        table = code_table(folder)
        code = busiest_code(table)
        deck, events = write_deck(folder, table, code, vdd, vdd_d)
        ngspice(deck, folder)
        out = wake_figures(read_wave(folder / "pdown.txt", COLUMNS), events)
    except (BenchError, MeasureError) as error:
        print(f"qosc.vps_pdown: error: {error}", file=sys.stderr)
        return 1

    entry = table[code]
    print(f"vps_pdown: code {code}, {sum(entry['isel']) + sum(entry['qsel'])} selects high, "
          f"i_neg {entry['i_neg']}, q_neg {entry['q_neg']}, vdd {vdd:g} V, vdd_d {vdd_d:g} V")
    print(f"code = {code}")
    for name, value in out.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
