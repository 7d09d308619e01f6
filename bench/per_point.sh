#!/usr/bin/env bash
# bench/per_point.sh: the benchmark against a per-point flow ("fermata-check: architecture", Budgets; design
# review B4). It runs the fixed sample bench/sample.toml twice, one flow after the other on one core:
#   per-point flow  one deck a point (decks/per_point.sp), each its own `ngspice -b` process, which
#                   reads the kit's models every time, as a Python characteriser does
#   session pool    target/release/fermata-check points bench/sample.toml --jobs 1 --no-cache
# and writes build/bench/report.md: both flows' delay and transition at each point, their
# difference, both flows' seconds and the speed-up. It is a benchmark, not a test: it asserts no time.
# It stops, non-zero, when a deck fails or prints no measure, or when the pool run fails; no failed
# run gets a value.
#
# Run from the project root, with PDK_ROOT set:  bash bench/per_point.sh   (or make bench)
set -euo pipefail

die() { echo "per_point.sh: $*" >&2; exit 1; }

[[ -f Cargo.toml && -f bench/sample.toml && -f decks/per_point.sp ]] || die "run from the project root (Cargo.toml, bench/sample.toml and decks/per_point.sp are not all here)"
[[ -n "${PDK_ROOT:-}" ]] || die "PDK_ROOT is not set"
command -v ngspice >/dev/null || die "ngspice is not on PATH"
command -v python3 >/dev/null || die "python3 is not on PATH"
[[ -x /usr/bin/time ]] || die "/usr/bin/time is missing"

OUT=build/bench
DECKS=$OUT/decks
KIT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MODELS=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[[ -f $KIT_LIB ]] || die "the kit's Liberty is missing: $KIT_LIB"
[[ -f $MODELS ]] || die "the kit's models are missing: $MODELS"

machine_cores=$(nproc)
started=$(date -u '+%Y-%m-%d %H:%M:%S UTC')
load_before=$(cut -d' ' -f1-3 /proc/loadavg)

echo "per_point.sh: cargo build --release" >&2
cargo build --release
BIN=target/release/fermata-check
[[ -x $BIN ]] || die "$BIN is missing after the build"

rm -rf "$DECKS" "$OUT/pool"
mkdir -p "$DECKS" "$OUT/pool"

# Fill decks/per_point.sp for each point: build/bench/decks/NN.sp, .spiceinit beside them, and
# build/bench/decks/points.tsv (NN cell corner edge slew_ns load_pf temp).
python3 - "$MODELS" "$KIT_LIB" "$DECKS" <<'PY'
import math, os, re, sys, tomllib
models, kit_lib, decks = sys.argv[1:4]

def fail(msg):
    sys.exit(f"per_point.sh: {msg}")

def read(path):
    try:
        with open(path, "rb") as f:
            return f.read()
    except OSError as e:
        fail(f"{path}: {e}")

try:
    points = tomllib.loads(read("bench/sample.toml").decode())["point"]
except (tomllib.TOMLDecodeError, KeyError) as e:
    fail(f"bench/sample.toml: does not parse or has no [[point]]: {e}")
try:
    corners = {c["name"]: c for c in tomllib.loads(read("signoff/fermata.limits.toml").decode())["corner"]}
except (tomllib.TOMLDecodeError, KeyError) as e:
    fail(f"signoff/fermata.limits.toml: no [[corner]] list: {e}")

# The kit header, before the first cell: thresholds, derate, units, the driver waveform.
text = read(kit_lib).decode()
head = text[: text.index("cell (")] if "cell (" in text else fail(f"{kit_lib}: no cell group")
def field(name):
    m = re.search(r"\b" + name + r"\s*:\s*([-+0-9.eE]+)\s*;", head)
    if not m:
        fail(f"{kit_lib}: header field {name} is missing")
    return float(m.group(1))
pct = {n: field(n) for n in [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library"]}
m = re.search(r'time_unit\s*:\s*"1ns"', head)
if not m:
    fail(f"{kit_lib}: header field time_unit is not \"1ns\"")
m = re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)', head)
if not m:
    fail(f"{kit_lib}: header field capacitive_load_unit is not (1, \"pf\")")
m = re.search(r"normalized_driver_waveform\s*\([^)]*\)\s*\{(.*?)\}", head, re.S)
if not m or not re.search(r'driver_waveform_name\s*:\s*"ramp"', m.group(1)):
    fail(f"{kit_lib}: header has no normalized_driver_waveform named \"ramp\"")
wf = m.group(1)
def nums(s):
    return [float(x) for x in s.replace("\\", "").replace('"', "").replace(",", " ").split()]
wi1 = nums(re.search(r"index_1\s*\(([^)]*)\)", wf).group(1))
wi2 = nums(re.search(r"index_2\s*\(([^)]*)\)", wf).group(1))
rows = re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", wf, re.S).group(1))
wv = [nums(r) for r in rows]
if len(wv) != len(wi1) or any(len(r) != len(wi2) for r in wv):
    fail(f"{kit_lib}: normalized_driver_waveform values do not match its indices")

def waveform(slew_ns):
    # As kit.rs points_at: linear in the transition between index_1 points, extrapolated past the ends.
    x = wi1
    n = len(x)
    i = 0 if slew_ns <= x[0] else n - 2 if slew_ns >= x[-1] else next(k for k in range(n - 1) if x[k] <= slew_ns <= x[k + 1])
    f = (slew_ns - x[i]) / (x[i + 1] - x[i])
    return [(wv[i][j] + f * (wv[i + 1][j] - wv[i][j]), v) for j, v in enumerate(wi2)]

tpl = read("decks/per_point.sp").decode()
spiceinit = [l[len("*spiceinit "):] for l in tpl.splitlines() if l.startswith("*spiceinit ")]
if not spiceinit:
    fail("decks/per_point.sp: no *spiceinit line")
with open(os.path.join(decks, ".spiceinit"), "w") as f:
    f.write("\n".join(spiceinit) + "\n")

T_EDGE = 20e-12  # as nldm::EDGE_START
rows_out = []
for n, p in enumerate(points, 1):
    for k in ["cell", "corner", "edge", "slew_ns", "load_pf"]:
        if k not in p:
            fail(f"bench/sample.toml: point {n} has no {k}")
    if p["edge"] not in ("rise", "fall"):
        fail(f"bench/sample.toml: point {n}: edge '{p['edge']}' is not rise or fall")
    c = corners.get(p["corner"]) or fail(f"bench/sample.toml: point {n}: corner {p['corner']} is not in signoff/fermata.limits.toml")
    netlist = os.path.abspath(f"cells/{p['cell']}.spice")
    if not os.path.isfile(netlist):
        fail(f"bench/sample.toml: point {n}: cells/{p['cell']}.spice is missing")
    vdd, slew, load = float(c["vdd"]), float(p["slew_ns"]), float(p["load_pf"])
    ie = p["edge"]
    oe = "fall" if ie == "rise" else "rise"  # an inverter
    pts = waveform(slew)
    v0, v1 = (0.0, vdd) if ie == "rise" else (vdd, 0.0)
    ramp = max(t for t, _ in pts) * 1e-9
    pwl = " ".join(f"{T_EDGE + t * 1e-9:.6e} {v0 + (v1 - v0) * v:.6g}" for t, v in pts)
    lo, hi = (vdd * pct[f"slew_lower_threshold_pct_{oe}"] / 100, vdd * pct[f"slew_upper_threshold_pct_{oe}"] / 100)
    first, second = (lo, hi) if oe == "rise" else (hi, lo)
    load_f = load * 1e-12
    tmax = max(1e-12, min(ramp / 100, 200 * load_f))
    tstop = T_EDGE + ramp + 2e-9 + 50e3 * load_f
    val = {
        "cell": p["cell"], "corner": p["corner"], "process": c["process"], "vdd": f"{vdd:g}", "temp": f"{c['temp']:g}",
        "in_edge": ie, "out_edge": oe, "slew_ns": f"{slew:g}", "load_pf": f"{load:g}", "models": models,
        "netlist": netlist, "v0": f"{v0:g}", "pwl": pwl, "load": f"{load_f:.6e}", "tmax": f"{tmax:.6e}",
        "tstop": f"{tstop:.6e}", "in_level": f"{vdd * pct['input_threshold_pct_' + ie] / 100:g}",
        "out_level": f"{vdd * pct['output_threshold_pct_' + oe] / 100:g}",
        "slew_first": f"{first:g}", "slew_second": f"{second:g}",
    }
    deck = re.sub(r"\{\{(\w+)\}\}", lambda m: val[m.group(1)] if m.group(1) in val else fail(f"decks/per_point.sp: placeholder {m.group(1)} has no value"), tpl)
    name = f"{n:02d}"
    with open(os.path.join(decks, name + ".sp"), "w") as f:
        f.write(deck)
    rows_out.append(f"{name}\t{p['cell']}\t{p['corner']}\t{ie}\t{slew!r}\t{load!r}\t{c['temp']:g}\t{pct['slew_derate_from_library']!r}")
with open(os.path.join(decks, "points.tsv"), "w") as f:
    f.write("\n".join(rows_out) + "\n")
PY

# The per-point flow: one ngspice process a deck, one after another, run in the decks folder so that
# ngspice reads .spiceinit there.
: > "$OUT/per_point.tsv"
n_decks=$(wc -l < "$DECKS/points.tsv")
while IFS=$'\t' read -r nn cell corner edge slew load temp derate; do
  if ! (cd "$DECKS" && OMP_NUM_THREADS=1 /usr/bin/time -f '%e %U %S' -o "$nn.time" ngspice -b "$nn.sp" > "$nn.log" 2>&1); then
    die "deck $DECKS/$nn.sp ($cell $edge slew $slew ns load $load pF): ngspice failed; see $DECKS/$nn.log"
  fi
  [[ -f $DECKS/$nn.log ]] || die "deck $DECKS/$nn.sp: its log is gone (was build/ removed during the run?)"
  if grep -q -E '^Error|failed!' "$DECKS/$nn.log"; then
    die "deck $DECKS/$nn.sp ($cell $edge slew $slew ns load $load pF): $(grep -m1 -E '^Error|failed!' "$DECKS/$nn.log")"
  fi
  run_temp=$(sed -n 's/^Doing analysis at TEMP = \([-0-9.]*\).*/\1/p' "$DECKS/$nn.log" | head -n1)
  [[ -n $run_temp ]] || die "deck $DECKS/$nn.sp: ngspice printed no analysis temperature"
  awk -v a="$run_temp" -v b="$temp" 'BEGIN { exit !((a - b) ^ 2 < 1e-12) }' || die "deck $DECKS/$nn.sp ran at $run_temp C, not the corner's $temp C"
  delay=$(sed -n 's/^delay *= *\([-+0-9.eE]*\) .*/\1/p' "$DECKS/$nn.log" | head -n1)
  trans=$(sed -n 's/^transition *= *\([-+0-9.eE]*\) .*/\1/p' "$DECKS/$nn.log" | head -n1)
  [[ -n $delay ]] || die "deck $DECKS/$nn.sp printed no delay measure; see $DECKS/$nn.log"
  [[ -n $trans ]] || die "deck $DECKS/$nn.sp printed no transition measure; see $DECKS/$nn.log"
  read -r t_wall t_user t_sys < <(tail -n1 "$DECKS/$nn.time")
  printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$nn" "$cell" "$corner" "$edge" "$slew" "$load" "$delay" "$trans" "$derate" "$t_wall" "$t_user" "$t_sys" >> "$OUT/per_point.tsv"
  echo "per_point.sh: deck $nn/$n_decks $cell $edge slew $slew ns load $load pF: delay $delay s, transition $trans s, $t_wall s wall" >&2
done < "$DECKS/points.tsv"

# The session pool on the same sample, one worker, no cache.
echo "per_point.sh: $BIN points bench/sample.toml --jobs 1 --no-cache --build $OUT/pool" >&2
if ! OMP_NUM_THREADS=1 /usr/bin/time -f '%e %U %S' -o "$OUT/pool.time" "$BIN" points bench/sample.toml --jobs 1 --no-cache --build "$OUT/pool" > "$OUT/pool.csv" 2> "$OUT/pool.err"; then
  cat "$OUT/pool.err" >&2
  die "the pool run failed; see $OUT/pool.err"
fi
grep -q '^points: ' "$OUT/pool.err" || die "the pool run printed no timing line; see $OUT/pool.err"

load_after=$(cut -d' ' -f1-3 /proc/loadavg)
cpu_model=$(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -n1)
ngspice_version=$(ngspice -v 2>&1 | sed -n 's/^\*\* \(ngspice-[^ ]*\).*/\1/p' | head -n1)

python3 - "$OUT" "$machine_cores" "$started" "$load_before" "$load_after" "$cpu_model" "$ngspice_version" <<'PY'
import csv, json, os, re, sys
out, cores, started, load_before, load_after, cpu_model, ngv = sys.argv[1:8]

def fail(msg):
    sys.exit(f"per_point.sh: {msg}")

pp = []
for line in open(os.path.join(out, "per_point.tsv")):
    nn, cell, corner, edge, slew, load, d, t, derate, w, u, s = line.rstrip("\n").split("\t")
    pp.append(dict(nn=nn, cell=cell, corner=corner, edge=edge, slew=float(slew), load=float(load),
                   delay=float(d) * 1e12, trans=float(t) * 1e12 / float(derate), wall=float(w), cpu=float(u) + float(s)))

pool = list(csv.DictReader(open(os.path.join(out, "pool.csv"))))
def find(p):
    hits = [r for r in pool if r["cell"] == p["cell"] and r["corner"] == p["corner"] and r["input_edge"] == p["edge"]
            and abs(float(r["slew_ns"]) - p["slew"]) <= 1e-9 * p["slew"] and abs(float(r["load_pf"]) - p["load"]) <= 1e-9 * p["load"]]
    if len(hits) != 1:
        fail(f"the pool's CSV has {len(hits)} rows for deck {p['nn']} ({p['cell']} {p['edge']} slew {p['slew']} ns load {p['load']} pF)")
    return hits[0]
if len(pool) != len(pp):
    fail(f"the pool's CSV has {len(pool)} rows for {len(pp)} points")

timing = next(l for l in open(os.path.join(out, "pool.err")) if l.startswith("points: "))
m = re.match(r"points: (\d+) points in (\d+) transients; ([0-9.]+) s wall, ([0-9.]+) s worker CPU, (\d+) loads \(([0-9.]+) s\), analyses ([0-9.]+) s, (\d+) cached", timing)
if not m:
    fail(f"the pool's timing line does not parse: {timing.strip()}")
n_pts, n_tran, p_wall, p_cpu, p_loads, p_load_s, p_an = int(m[1]), int(m[2]), float(m[3]), float(m[4]), int(m[5]), float(m[6]), float(m[7])
if int(m[8]) != 0:
    fail(f"the pool run took {m[8]} results from a cache; --no-cache should take none")
tl = open(os.path.join(out, "pool.time")).read().strip().splitlines()[-1].split()
c_wall, c_cpu = float(tl[0]), float(tl[1]) + float(tl[2])

rows = []
worst = None
for p in pp:
    r = find(p)
    d, t = float(r["delay_ps"]), float(r["transition_ps"])
    dd, dt = 100 * (d - p["delay"]) / p["delay"], 100 * (t - p["trans"]) / p["trans"]
    rows.append((p, d, t, dd, dt))
    for name, v in (("delay", dd), ("transition", dt)):
        if worst is None or abs(v) > abs(worst[0]):
            worst = (v, name, p)

pp_wall = sum(p["wall"] for p in pp)
pp_cpu = sum(p["cpu"] for p in pp)
L = []
L.append("# Benchmark: per-point flow against the session pool")
L.append("")
L.append(f"Generated by `bash bench/per_point.sh` (bench/README.md), started {started}. Machine: {cores} cores (nproc), {cpu_model}; "
         f"load average {load_before} at the start, {load_after} at the end. {ngv}. Sample: bench/sample.toml, {len(pp)} points.")
L.append("")
L.append("- Per-point flow: decks/per_point.sp filled a point into build/bench/decks/NN.sp, each run as its own `ngspice -b` process, one after another; times by /usr/bin/time.")
L.append("- Session pool: `target/release/fermata-check points bench/sample.toml --jobs 1 --no-cache --build build/bench/pool`; its timing line, and /usr/bin/time of the whole command.")
L.append("- Difference: (pool - per-point) / per-point. Delay 50 % to 50 %, transition 20 to 80 % over slew_derate_from_library, as the kit's header gives them.")
L.append("")
L.append("| deck | cell | input edge | slew (ns) | load (pF) | delay per-point (ps) | delay pool (ps) | diff (%) | transition per-point (ps) | transition pool (ps) | diff (%) | deck wall (s) |")
L.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
for p, d, t, dd, dt in rows:
    L.append(f"| {p['nn']} | {p['cell']} | {p['edge']} | {p['slew']:g} | {p['load']:g} | {p['delay']:.3f} | {d:.3f} | {dd:+.3f} | {p['trans']:.3f} | {t:.3f} | {dt:+.3f} | {p['wall']:.2f} |")
L.append("")
v, name, p = worst
L.append(f"Worst difference: {v:+.3f} % in {name}, deck {p['nn']} ({p['cell']}, input {p['edge']}, slew {p['slew']:g} ns, load {p['load']:g} pF).")
L.append("")
L.append("| figure | per-point flow | session pool |")
L.append("|---|---|---|")
L.append(f"| processes / model loads | {len(pp)} / {len(pp)} | 1 command, {p_loads} loads ({p_load_s:.2f} s) |")
L.append(f"| transients | {len(pp)} | {n_tran} ({n_pts} points), analyses {p_an:.2f} s |")
L.append(f"| wall (s) | {pp_wall:.2f} | {p_wall:.2f} (timing line); {c_wall:.2f} (whole command) |")
L.append(f"| CPU (s) | {pp_cpu:.2f} | {p_cpu:.2f} (worker CPU, timing line); {c_cpu:.2f} (whole command, workers included) |")
L.append(f"| seconds a point, wall | {pp_wall / len(pp):.2f} | {p_wall / n_pts:.3f} (timing line) |")
L.append(f"| seconds a point, CPU | {pp_cpu / len(pp):.2f} | {p_cpu / n_pts:.3f} (worker CPU) |")
L.append("")
L.append("| speed-up | timing line | whole command |")
L.append("|---|---|---|")
L.append(f"| wall: per-point / pool | {pp_wall / p_wall:.1f} | {pp_wall / c_wall:.1f} |")
L.append(f"| CPU: per-point / pool | {pp_cpu / p_cpu:.1f} | {pp_cpu / c_cpu:.1f} |")
L.append("")
L.append(f"Budget ("fermata-check: architecture", Budgets): at least 50 times faster than the per-point flow on the inverter twins' NLDM decks. "
         f"This run: {pp_wall / p_wall:.1f} times on wall (timing line).")
L.append("")
L.append(f"The sample bounds the ratio: the pool loads each (cell, process) circuit once, {p_loads} loads for {n_pts} points here, "
         f"and those loads alone took {p_load_s:.2f} s; the per-point wall over them, {pp_wall / p_load_s:.1f}, is the most this sample can show. "
         "The whole library's figure is below.")
L.append("")
rs = "build/char/run_stats.json"
if os.path.isfile(rs):
    try:
        st = json.load(open(rs))
    except ValueError as e:
        fail(f"{rs} does not parse: {e}")
    if "points" in st and not (isinstance(st["points"], (int, float)) and st["points"] > 0):
        fail(f"{rs}: points is {st['points']!r}, not a positive count")
    if "points" in st and "worker_cpu_seconds" in st:
        per = st["worker_cpu_seconds"] / st["points"]
        cmd = f", command `{st['command']}`" if "command" in st else ""
        L.append(f"Flow-wide (build/char/run_stats.json{cmd}): {st['worker_cpu_seconds']:.1f} s worker CPU over {st['points']} points "
                 f"= {per:.3f} s a point, against {pp_cpu / len(pp):.2f} s CPU a per-point deck: {pp_cpu / len(pp) / per:.1f} times.")
    else:
        L.append(f"Flow-wide figure: not available: {rs} has no \"points\" (it holds {', '.join(sorted(st))}).")
else:
    L.append(f"Flow-wide figure: not available: {rs} is missing (a full `make` writes it).")
L.append("")
L.append("Not measured: parallel runs (both flows ran on one core, one after the other), the cache (the pool ran with --no-cache), "
         "and any gate: this is a benchmark and asserts no time.")
text = "\n".join(L) + "\n"
open(os.path.join(out, "report.md"), "w").write(text)
print(text)
PY
