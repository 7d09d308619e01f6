#!/usr/bin/env bash
# The benchmark against a per-point flow (bench/README.md). It compares the CPU seconds a point of
# one ngspice process a deck with those of the session flow's own run of inv_1 at tt_027C_1v80, and
# checks on a fixed sample that both flows give the same delay and transition. It writes
# build/bench/report.md and asserts nothing.
#
# Run from the project root with PDK_ROOT set:  bash bench/per_point.sh   (or make bench)
set -euo pipefail

die() { echo "per_point.sh: $*" >&2; exit 1; }

[[ -f Cargo.toml && -f bench/sample.toml && -f decks/per_point.sp ]] || die "run from the project root (Cargo.toml, bench/sample.toml and decks/per_point.sp are not all here)"
[[ -n "${PDK_ROOT:-}" ]] || die "PDK_ROOT is not set"
command -v ngspice >/dev/null || die "ngspice is not on PATH"
command -v python3 >/dev/null || die "python3 is not on PATH"
[[ -x /usr/bin/time ]] || die "/usr/bin/time is missing"

OUT=build/bench
DECKS=$OUT/decks
SESSION=$OUT/session
CELL=sky130_fd_sc_hd__inv_1
CORNER=tt_027C_1v80
# Two workers load each of the cell's two circuits (arc, pin capacitance) once, as a user's run on
# two or more cores does. One worker would load the arc circuit twice: it moves to the pin
# capacitance circuit at the end of round 0 and must come back for round 1.
JOBS=2
KIT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MODELS=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[[ -f $KIT_LIB ]] || die "the kit's Liberty is missing: $KIT_LIB"
[[ -f $MODELS ]] || die "the kit's models are missing: $MODELS"

echo "per_point.sh: cargo build --release --locked" >&2
cargo build --release --locked
BIN=target/release/fermata-check
[[ -x $BIN ]] || die "$BIN is missing after the build"

rm -rf "$OUT"
mkdir -p "$DECKS"

# Run record
started=$(date -u '+%Y-%m-%d %H:%M:%S UTC')
load_start=$(cut -d' ' -f1-3 /proc/loadavg)
revision=$(git rev-parse --short HEAD 2>/dev/null || echo "unknown")
[[ -z $(git status --porcelain 2>/dev/null) ]] || revision="$revision with local changes"

# Sample through the session pool
session_cmd=("$BIN" points bench/sample.toml --jobs 1 --no-cache --build "$OUT/pool")
echo "per_point.sh: ${session_cmd[*]}" >&2
if ! OMP_NUM_THREADS=1 /usr/bin/time -f '%e %U %S' -o "$OUT/pool.time" "${session_cmd[@]}" > "$OUT/pool.csv" 2> "$OUT/pool.err"; then
  cat "$OUT/pool.err" >&2
  die "the points run failed: ${session_cmd[*]}; see $OUT/pool.err"
fi
grep -q '^points: ' "$OUT/pool.err" || die "the points run printed no timing line; see $OUT/pool.err"

# Per-point decks: build/bench/decks/NN.sp, .spiceinit beside them, and points.tsv
# (NN cell corner edge slew_ns load_pf temp derate).
python3 - "$MODELS" "$KIT_LIB" "$DECKS" "$OUT/pool.csv" <<'PY'
import csv, os, re, sys, tomllib
models, kit_lib, decks, pool_csv = sys.argv[1:5]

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
pool = list(csv.DictReader(read(pool_csv).decode().splitlines()))
for col in ["cell", "corner", "process", "vdd", "temp", "input_edge", "slew_ns", "load_pf", "tstep_s", "tmax_s"]:
    if not pool or col not in pool[0]:
        fail(f"{pool_csv}: no rows or no column {col}")

# Kit header: thresholds, derate, units, driver waveform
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
if not re.search(r'time_unit\s*:\s*"1ns"', head):
    fail(f"{kit_lib}: header field time_unit is not \"1ns\"")
if not re.search(r'capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"pf"\s*\)', head):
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

# The library's own waveform, as driver.rs Shape::waveform builds it: the measured shape, times from
# its start, times each of the kit waveform's transitions
try:
    shape = tomllib.loads(read("cells/driver_waveform.toml").decode())
    wi2 = [float(x) for x in shape["shares"]]
    st = [float(x) for x in shape["times"]]
except (KeyError, ValueError, tomllib.TOMLDecodeError) as e:
    fail(f"cells/driver_waveform.toml: {e}")
if len(st) != len(wi2) or any(b <= a for a, b in zip(st, st[1:])):
    fail("cells/driver_waveform.toml: times do not match its shares")
wv = [[(t - st[0]) * s for t in st] for s in wi1]

def waveform(slew_ns):
    # As kit.rs points_at: linear in the transition between index_1 points, extrapolated past the ends.
    x = wi1
    n = len(x)
    i = 0 if slew_ns <= x[0] else n - 2 if slew_ns >= x[-1] else next(k for k in range(n - 1) if x[k] <= slew_ns <= x[k + 1])
    f = (slew_ns - x[i]) / (x[i + 1] - x[i])
    return [(wv[i][j] + f * (wv[i + 1][j] - wv[i][j]), v) for j, v in enumerate(wi2)]

def close(a, b):
    return abs(a - b) <= 1e-9 * abs(b)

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
    netlist = os.path.abspath(f"cells/{p['cell']}.spice")
    if not os.path.isfile(netlist):
        fail(f"bench/sample.toml: point {n}: cells/{p['cell']}.spice is missing")
    slew, load = float(p["slew_ns"]), float(p["load_pf"])
    hits = [r for r in pool if r["cell"] == p["cell"] and r["corner"] == p["corner"] and r["input_edge"] == p["edge"]
            and close(float(r["slew_ns"]), slew) and close(float(r["load_pf"]), load)]
    if len(hits) != 1:
        fail(f"{pool_csv} has {len(hits)} rows for point {n} ({p['cell']} {p['edge']} slew {slew} ns load {load} pF)")
    # The corner as the points run read it from the locked files
    c = hits[0]
    try:
        vdd, temp = float(c["vdd"]), float(c["temp"])
    except ValueError as e:
        fail(f"{pool_csv}: point {n}: vdd or temp of corner {p['corner']}: {e}")
    ie = p["edge"]
    oe = "fall" if ie == "rise" else "rise"  # an inverter
    pts = waveform(slew)
    v0, v1 = (0.0, vdd) if ie == "rise" else (vdd, 0.0)
    ramp = max(t for t, _ in pts) * 1e-9
    pwl = " ".join(f"{T_EDGE + t * 1e-9:.6e} {v0 + (v1 - v0) * v:.6g}" for t, v in pts)
    lo, hi = (vdd * pct[f"slew_lower_threshold_pct_{oe}"] / 100, vdd * pct[f"slew_upper_threshold_pct_{oe}"] / 100)
    first, second = (lo, hi) if oe == "rise" else (hi, lo)
    load_f = load * 1e-12
    tstop = T_EDGE + ramp + 2e-9 + 50e3 * load_f
    val = {
        "cell": p["cell"], "corner": p["corner"], "process": c["process"], "vdd": f"{vdd:g}", "temp": f"{temp:g}",
        "in_edge": ie, "out_edge": oe, "slew_ns": f"{slew:g}", "load_pf": f"{load:g}", "models": models,
        "netlist": netlist, "v0": f"{v0:g}", "pwl": pwl, "load": f"{load_f:.6e}",
        "tstep": hits[0]["tstep_s"], "tmax": hits[0]["tmax_s"], "tstop": f"{tstop:.6e}",
        "in_level": f"{vdd * pct['input_threshold_pct_' + ie] / 100:g}",
        "out_level": f"{vdd * pct['output_threshold_pct_' + oe] / 100:g}",
        "slew_first": f"{first:g}", "slew_second": f"{second:g}",
    }
    deck = re.sub(r"\{\{(\w+)\}\}", lambda m: val[m.group(1)] if m.group(1) in val else fail(f"decks/per_point.sp: placeholder {m.group(1)} has no value"), tpl)
    name = f"{n:02d}"
    with open(os.path.join(decks, name + ".sp"), "w") as f:
        f.write(deck)
    rows_out.append(f"{name}\t{p['cell']}\t{p['corner']}\t{ie}\t{slew!r}\t{load!r}\t{temp:g}\t{pct['slew_derate_from_library']!r}")
with open(os.path.join(decks, "points.tsv"), "w") as f:
    f.write("\n".join(rows_out) + "\n")
PY

# Per-point flow: one ngspice process a deck, one after another, in the decks folder so that
# ngspice reads .spiceinit there
load_per_point=$(cut -d' ' -f1-3 /proc/loadavg)
first_number() { sed -n "s/^$1[[:space:]]*=[[:space:]]*\([-+0-9.eE]*\).*/\1/p" "$2" | head -n1; }
: > "$OUT/per_point.tsv"
n_decks=$(wc -l < "$DECKS/points.tsv")
while IFS=$'\t' read -r nn cell corner edge slew load temp derate; do
  deck="deck $DECKS/$nn.sp ($cell $edge slew $slew ns load $load pF)"
  if ! (cd "$DECKS" && OMP_NUM_THREADS=1 /usr/bin/time -f '%e %U %S' -o "$nn.time" ngspice -b "$nn.sp" > "$nn.log" 2>&1); then
    die "$deck: ngspice failed; see $DECKS/$nn.log"
  fi
  [[ -f $DECKS/$nn.log ]] || die "$deck: its log is gone (was build/ removed during the run?)"
  if grep -q -E '^Error|failed!' "$DECKS/$nn.log"; then
    die "$deck: $(grep -m1 -E '^Error|failed!' "$DECKS/$nn.log")"
  fi
  run_temp=$(sed -n 's/^Doing analysis at TEMP = \([-0-9.]*\).*/\1/p' "$DECKS/$nn.log" | head -n1)
  [[ -n $run_temp ]] || die "$deck: ngspice printed no analysis temperature"
  awk -v a="$run_temp" -v b="$temp" 'BEGIN { exit !((a - b) ^ 2 < 1e-12) }' || die "$deck ran at $run_temp C, not the corner's $temp C"
  delay=$(first_number delay "$DECKS/$nn.log")
  trans=$(first_number transition "$DECKS/$nn.log")
  load_s=$(first_number 'Netlist loading time' "$DECKS/$nn.log")
  analysis_s=$(first_number 'Total analysis time (seconds)' "$DECKS/$nn.log")
  [[ -n $delay && -n $trans ]] || die "$deck printed no delay or no transition measure; see $DECKS/$nn.log"
  [[ -n $load_s && -n $analysis_s ]] || die "$deck printed no netlist loading time or no analysis time (rusage); see $DECKS/$nn.log"
  read -r t_wall t_user t_sys < <(tail -n1 "$DECKS/$nn.time")
  printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$nn" "$cell" "$corner" "$edge" "$slew" "$load" "$delay" "$trans" "$derate" "$t_wall" "$t_user" "$t_sys" "$load_s" "$analysis_s" >> "$OUT/per_point.tsv"
  echo "per_point.sh: deck $nn/$n_decks $cell $edge slew $slew ns load $load pF: delay $delay s, transition $trans s, $t_user s user" >&2
done < "$DECKS/points.tsv"

# Session flow: every NLDM job of the cell at the corner, as a user runs it
load_session=$(cut -d' ' -f1-3 /proc/loadavg)
char_cmd=("$BIN" char --corners "$CORNER" --cells "$CELL" --no-cache --jobs "$JOBS" --build "$SESSION")
echo "per_point.sh: ${char_cmd[*]}" >&2
if ! OMP_NUM_THREADS=1 /usr/bin/time -f '%e %U %S' -o "$OUT/session.time" "${char_cmd[@]}" > "$OUT/session.out" 2> "$OUT/session.err"; then
  tail -n 20 "$OUT/session.err" >&2
  die "the session run failed: ${char_cmd[*]}; see $OUT/session.err"
fi

load_end=$(cut -d' ' -f1-3 /proc/loadavg)
cpu_model=$(sed -n 's/^model name[[:space:]]*: //p' /proc/cpuinfo | head -n1)
ngspice_version=$(ngspice -v 2>&1 | sed -n 's/^\*\* \(ngspice-[^ ]*\).*/\1/p' | head -n1)

python3 - "$OUT" "$(nproc)" "$started" "$load_start $load_per_point $load_session $load_end" "$cpu_model" "$ngspice_version" "$revision" "$CELL" "$CORNER" "${char_cmd[*]}" <<'PY'
import csv, json, os, re, sys, time
out, cores, started, loads, cpu_model, ngv, revision, cell, corner, char_cmd = sys.argv[1:12]
BUDGET = 50
la = [" ".join(loads.split()[k:k + 3]) for k in range(0, 12, 3)]

def fail(msg):
    sys.exit(f"per_point.sh: {msg}")

def timed(path):
    # /usr/bin/time -f '%e %U %S': wall, then user plus system CPU
    try:
        w, u, s = open(path).read().strip().splitlines()[-1].split()
        return float(w), float(u) + float(s)
    except (OSError, IndexError, ValueError) as e:
        fail(f"{path}: no time line: {e}")

# Per-point flow
pp = []
for line in open(os.path.join(out, "per_point.tsv")):
    nn, pcell, pcorner, edge, slew, load, d, t, derate, w, u, s, ld, an = line.rstrip("\n").split("\t")
    pp.append(dict(nn=nn, cell=pcell, corner=pcorner, edge=edge, slew=float(slew), load=float(load),
                   delay=float(d) * 1e12, trans=float(t) * 1e12 / float(derate), wall=float(w), cpu=float(u) + float(s),
                   load_s=float(ld), analysis_s=float(an)))
if not pp:
    fail("the per-point flow ran no deck")
pp_cpu = sum(p["cpu"] for p in pp)
pp_wall = sum(p["wall"] for p in pp)
pp_load = sum(p["load_s"] for p in pp)
pp_an = sum(p["analysis_s"] for p in pp)
pp_point = pp_cpu / len(pp)

# Session flow
rs_path = os.path.join(out, "session", "char", "run_stats.json")
try:
    rs = json.load(open(rs_path))
except (OSError, ValueError) as e:
    fail(f"{rs_path}: {e}")
need = ["worker_cpu_seconds", "points", "loads", "load_seconds", "analysis_seconds", "jobs_run", "jobs_cached",
        "jobs_failed", "workers_started", "wall_seconds", "rounds", "circuits"]
missing = [k for k in need if not isinstance(rs.get(k), (int, float))]
if missing:
    fail(f"{rs_path}: no number for {', '.join(missing)}")
if rs["points"] <= 0:
    fail(f"{rs_path}: points is {rs['points']}, not a positive count")
if rs["jobs_failed"] != 0 or rs["jobs_cached"] != 0:
    fail(f"{rs_path}: {rs['jobs_failed']} jobs failed and {rs['jobs_cached']} were cached; the run must have neither")
man_path = os.path.join(out, "session", "char", corner, "manifest.json")
try:
    man = json.load(open(man_path))
except (OSError, ValueError) as e:
    fail(f"{man_path}: {e}")
for lo in man.get("left_out", []):
    if lo.get("cell") == cell:
        fail(f"the session run left {cell} out at {corner}: {lo.get('reason')}")
if cell not in man.get("written", []):
    fail(f"{man_path}: {cell} is not written")
s_wall, s_cpu = timed(os.path.join(out, "session.time"))
worker = rs["worker_cpu_seconds"]
parent = s_cpu - worker
# Both come from the kernel's rusage; /usr/bin/time rounds to 10 ms.
if parent < -0.02:
    fail(f"the session run's whole CPU ({s_cpu:.2f} s, /usr/bin/time) is below its worker CPU ({worker:.2f} s, {rs_path})")
parent = max(parent, 0.0)
s_point = s_cpu / rs["points"]
ratio = pp_point / s_point
verdict = "meets" if ratio >= BUDGET else "does not meet"

# Value check on the sample
pool = list(csv.DictReader(open(os.path.join(out, "pool.csv"))))
if len(pool) != len(pp):
    fail(f"the points run's CSV has {len(pool)} rows for {len(pp)} decks")
def find(p):
    hits = [r for r in pool if r["cell"] == p["cell"] and r["corner"] == p["corner"] and r["input_edge"] == p["edge"]
            and abs(float(r["slew_ns"]) - p["slew"]) <= 1e-9 * p["slew"] and abs(float(r["load_pf"]) - p["load"]) <= 1e-9 * p["load"]]
    if len(hits) != 1:
        fail(f"the points run's CSV has {len(hits)} rows for deck {p['nn']} ({p['cell']} {p['edge']} slew {p['slew']} ns load {p['load']} pF)")
    return hits[0]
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
timing = next((l for l in open(os.path.join(out, "pool.err")) if l.startswith("points: ")), "")
m = re.match(r"points: (\d+) points in (\d+) transients;", timing)
if not m:
    fail(f"the points run's timing line does not parse: {timing.strip()}")
_, pool_cpu = timed(os.path.join(out, "pool.time"))

L = []
L.append("# Benchmark against a per-point flow")
L.append("")
L.append(f"Run: `bash bench/per_point.sh` at revision {revision}, started {started}, on {cores} cores ({cpu_model}), "
         f"{ngv}. Load average (1, 5 and 15 minutes) {la[0]} at the start, {la[1]} before the per-point flow, "
         f"{la[2]} before the session flow and {la[3]} at the end.")
L.append("")
L.append("| figure | per-point flow | session flow |")
L.append("|---|---|---|")
L.append(f"| run | {len(pp)} decks of bench/sample.toml, each `ngspice -b` | `{char_cmd}` |")
L.append(f"| points | {len(pp)} | {rs['points']} in {rs['rounds']} rounds |")
L.append(f"| processes | {len(pp)} | 1 parent, {rs['workers_started']} worker(s) |")
L.append(f"| model loads | {len(pp)}, {pp_load:.2f} s | {rs['loads']} of {rs['circuits']} circuits, {rs['load_seconds']:.2f} s |")
L.append(f"| analyses | {len(pp)}, {pp_an:.2f} s | {rs['jobs_run']} jobs, {rs['analysis_seconds']:.2f} s |")
L.append(f"| CPU | {pp_cpu:.2f} s | {s_cpu:.2f} s ({worker:.2f} s workers, {parent:.2f} s parent) |")
L.append(f"| wall | {pp_wall:.2f} s | {s_wall:.2f} s |")
L.append(f"| CPU a point | {pp_point:.3f} s | {s_point:.4f} s |")
L.append("")
L.append(f"Ratio of CPU a point: {ratio:.1f}. The budget is at least {BUDGET}, so this run {verdict} it.")
L.append("")
L.append(f"A per-point deck measures one (slew, load, input edge) and gives its delay and transition. "
         f"A session point is the same: one (slew, load, input edge) of {cell} A to Y whose delay and transition a passed arc job measured, "
         f"over the grid and the between-points midpoints of every round. The pin capacitance jobs count in the session's CPU but give no point. "
         f"Model loads and analyses are ngspice's own times (rusage in each deck, the pool's counters in run_stats.json). "
         f"CPU is user plus system time from /usr/bin/time, and the session's parent is that of the whole command less its workers.")
L.append("")
L.append("## Values on the sample")
L.append("")
L.append(f"`fermata-check points bench/sample.toml --jobs 1 --no-cache` ran the same {len(pp)} points through the session pool "
         f"in {m[2]} transients ({pool_cpu:.2f} s CPU, not part of the ratio). Each per-point deck used the time step and largest step "
         f"of the session job that measured its point. The difference is (session - per-point) / per-point. Delay is from input 50 % "
         f"to output 50 %, transition from 20 to 80 % over slew_derate_from_library, as the kit's header gives them.")
L.append("")
L.append("| deck | cell | input edge | slew (ns) | load (pF) | delay per-point (ps) | delay session (ps) | diff (%) | transition per-point (ps) | transition session (ps) | diff (%) | deck CPU (s) |")
L.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
for p, d, t, dd, dt in rows:
    L.append(f"| {p['nn']} | {p['cell']} | {p['edge']} | {p['slew']:g} | {p['load']:g} | {p['delay']:.3f} | {d:.3f} | {dd:+.3f} | {p['trans']:.3f} | {t:.3f} | {dt:+.3f} | {p['cpu']:.2f} |")
L.append("")
v, name, p = worst
L.append(f"Worst difference: {v:+.3f} % in {name}, deck {p['nn']} ({p['cell']}, input {p['edge']}, slew {p['slew']:g} ns, load {p['load']:g} pF).")
L.append("")
L.append("## Whole library")
L.append("")
lib = "build/char/run_stats.json"
if os.path.isfile(lib):
    try:
        st = json.load(open(lib))
    except ValueError as e:
        fail(f"{lib} does not parse: {e}")
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(os.path.getmtime(lib)))
    if isinstance(st.get("points"), (int, float)) and st["points"] > 0 and isinstance(st.get("worker_cpu_seconds"), (int, float)):
        per = st["worker_cpu_seconds"] / st["points"]
        L.append(f"From another run, `{st.get('command', 'command not recorded')}` ({lib}, written {when}): {st['worker_cpu_seconds']:.1f} s of worker CPU "
                 f"over {st['points']} points, {per:.4f} s a point, {pp_point / per:.1f} times less than this run's per-point deck. "
                 f"Its parent's CPU is not recorded there.")
    else:
        L.append(f"Not available: {lib} (written {when}) has no positive \"points\" and \"worker_cpu_seconds\".")
else:
    L.append(f"Not available: {lib} is missing (a full `make` writes it).")
text = "\n".join(L) + "\n"
open(os.path.join(out, "report.md"), "w").write(text)
print(text)
PY
