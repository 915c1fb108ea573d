CORNER ?= tt
VDD ?=
TEMP ?=
F0 ?= 80k
Q ?= 1
G0 ?= 5u
VERBOSE ?=
MC_CORNER ?= ss_cold

PYTHON ?= python3
JOBS ?= 2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/obetra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SOURCES := $(wildcard xschem/src/*.spice)
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: netlist schematics check-schematics sim tune mc mc-record converter-sweep crossings model layout test check clean

# SCHEMATICS AND NETLISTS
netlist: check-schematics $(NETLISTS)

# The committed .sch and .sym must be what the generator writes, so they are compared, never rewritten here.
check-schematics:
	@rm -rf build/schematic && mkdir -p build/schematic/src
	@status=0; \
	for source in $(SOURCES); do \
		cell=$$(basename $$source .spice); \
		cp $$source build/schematic/src/ && $(PYTHON) xschem/make_schematic.py build/schematic/src/$$cell.spice || exit 1; \
		for view in sch sym; do \
			if ! cmp -s build/schematic/$$cell.$$view xschem/$$cell.$$view; then \
				echo "xschem/$$cell.$$view is not what make_schematic.py writes from $$source (make schematics)"; \
				status=1; \
			fi; \
		done; \
	done; \
	exit $$status

schematics:
	$(PYTHON) xschem/make_schematic.py $(SOURCES)

$(NETLISTS): | check-schematics

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; rm -f $@; exit 1; }

# SIMULATION
export SIM_SCRIPT
sim: netlist
	@$(PYTHON) -c "$$SIM_SCRIPT" '$(CONFIG)' '$(CORNER)' '$(VDD)' '$(TEMP)' '$(JOBS)' ''

# The tune is the tune bench of the configuration, so that it fits beta on the corner's own models.
# VERBOSE=1 adds the capacitance of each code and the first pass before the AC correction.
tune: netlist
	@TUNE_F0='$(F0)' TUNE_Q='$(Q)' TUNE_G0='$(G0)' TUNE_VERBOSE='$(VERBOSE)' $(PYTHON) -c "$$SIM_SCRIPT" '$(CONFIG)' '$(CORNER)' '$(VDD)' '$(TEMP)' '$(JOBS)' tune

mc: netlist
	signoff sim $(CONFIG) mc --corner $(MC_CORNER) --samples 40 -j $(JOBS) $(if $(VDD),--at vdd=$(VDD))

# The record of the last make mc run, from its sample logs, in doc/mismatch_CORNER.md for the corner it ran at.
mc-record:
	$(PYTHON) benches/mc_record.py --folder doc

# The converter's large-signal check at ss_cold, ff_cold and ff_hot, recorded in doc/converter_sweep.md.
converter-sweep: netlist
	$(PYTHON) benches/converter_sweep.py --write

# Each block's shortest bench at the range crossings that the signoff corners leave out, recorded in doc/crossings.md.
crossings: netlist
	$(PYTHON) benches/crossings.py

model:
	@echo "make $@ is not built yet"
	@exit 1

# LAYOUT
# The core is drawn from its flattened netlist, so a resized cell draws again with no edit.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: netlist
	@mkdir -p build/layout
	@rm -f build/layout/state_core.gds
	$(PYTHON) layout/flatten.py --netlist spice/state_core.spice $(NETLISTS) --spice build/layout/state_core.spice --tcl build/layout/placement.tcl
	timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) layout/state_core.tcl </dev/null
	@test -s build/layout/state_core.gds || { echo "Magic wrote no build/layout/state_core.gds"; exit 1; }

# The datasheet's picture of the drawn core, written by the klayout module of $PYTHON_EXE.
.PHONY: layout-png
layout-png: layout
	$(or $(PYTHON_EXE),$(PYTHON)) layout/plot_layout.py --gds build/layout/state_core.gds --placement build/layout/placement.tcl --png doc/state_core_layout.png

# TESTS AND SIGN-OFF
test:
	@if [ -z "$$(find tests -name 'test_*.py' -o -name '*_test.py' 2>/dev/null)" ]; then \
		echo "no test files under tests/ yet"; \
	else \
		$(PYTHON) -m pytest tests; \
	fi

check: netlist layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# SIM DRIVER
# A bench's figures are tagged extracted when it uses a cell that has a layout key, as signoff then simulates
# that cell's extraction in place of its schematic.
define SIM_SCRIPT
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, "benches")
from configuration import load

config, wanted, vdd, temp, jobs, only = sys.argv[1:]


def words(path, seen, title=False):
    if path in seen or not path.is_file():
        return set()
    seen.add(path)
    lines = path.read_text(errors="replace").splitlines()[title:]
    text = "\n".join(re.split(r";|\$$\s", line)[0] for line in lines if not line.lstrip().startswith("*"))
    found = set(re.findall(r"[\w.-]+", text))
    for name in re.findall(r"(?im)^\s*\.inc\w*\s+['\"]?([^'\"\s]+)", text):
        name = re.sub(r"^\$${?ROOT}?/", "", name)
        found |= words(path.parent / name, seen) | words(Path(name), seen)
    return found


def fail(message):
    print(message)
    sys.exit(1)


data = load(config)
corners = data.get("corner", [])
same = [corner for corner in corners if wanted in (corner["name"], corner["process"])]
if not same:
    fail(f"CORNER={wanted} names no corner or process of {config}")

exact = [corner for corner in same if (not vdd or float(vdd) == corner["vdd"]) and (not temp or float(temp) == corner["temp"])]
spread = lambda key: len({corner[key] for corner in same}) > 1
if len(exact) > 1 or not exact and (not vdd and spread("vdd") or not temp and spread("temp")):
    fail(f"CORNER={wanted} could be any of " + ", ".join(corner["name"] for corner in exact or same) + ": give VDD and TEMP")

base = exact[0] if exact else min(same, key=lambda corner: (abs(corner["temp"] - float(temp or corner["temp"])), abs(corner["vdd"] - float(vdd or corner["vdd"]))))
at = [f"--at=vdd={vdd}"] * bool(vdd and float(vdd) != base["vdd"]) + [f"--at=temp={temp}"] * bool(temp and float(temp) != base["temp"])
print(f"corner {base['name']} ({base['process']}, {base['vdd']} V, {base['temp']} C)" + (" at " + " ".join(flag[5:] for flag in at) if at else ""))

benches = [bench for bench in data.get("bench", []) if not only or bench["name"] in only.split(",")]
if not benches:
    fail(f"{config} has no [[bench]] yet")

library = data.get("library", {})
entries = {name: dict(library) for name in library.get("cells", [])}
for entry in data.get("cell", []):
    entries.setdefault(entry["name"], dict(library)).update(entry)
variables = data.get("vars", {})
expand = lambda value: re.sub(r"\$$(\w+)", lambda match: str(variables.get(match[1], match[0])), value) if isinstance(value, str) else value
drawn = {name for name, entry in entries.items() if any(expand(entry.get(key)) for key in ("layout", "extracted", "parasitics", "netlist"))}

missed = []
for bench in benches:
    name = bench["name"]
    listed = bench.get("cell", [])
    used = set([listed] if isinstance(listed, str) else listed)
    if "deck" in bench:
        used |= words(Path(bench["deck"]), set(), title=True)
    extracted = sorted(drawn & used)
    tag = f"extracted ({', '.join(extracted)})" if extracted else "schematic"

    command = ["signoff", "sim", config, name, "--corner", base["name"], "--samples", "0", "-j", jobs, *at]
    run = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    figures = []
    for line in run.stdout:
        print(line, end="", flush=True)
        label, colon, summary = line.strip().partition(": ")
        if colon and label.startswith(name + " ") and "=" in summary:
            figures += [part for part in summary.split(", ") if re.fullmatch(r"\w+=[-+0-9.eE]+", part)]
    if run.wait() != 0:
        missed.append(name)
    for figure in figures:
        figure_name, _, value = figure.partition("=")
        print(f"  {name}.{figure_name} = {value}  [{tag}]")

# signoff sim exits non-zero when a bench's run fails or one of its rows is missed at the corner.
if missed:
    print(f"make sim: a row missed or a run failed in {', '.join(missed)} (signoff/pending lists the known ones)")
sys.exit(1 if missed else 0)
endef
