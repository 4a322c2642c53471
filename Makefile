# Self-calibrating 6-bit SAR converter

SHELL  := /bin/bash
CONFIG := signoff/sar.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

COSIM_LIB := build/cosim/sar_logic_cosim.so
RTL       := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all cosim layout picture typical blocks crossings yield gate_level nyquist plots test unit signoff clean

all: cosim layout

# LOGIC CO-SIMULATION LIBRARY
# vlnggen names its library after a .v source, so the .sv build comes out as .so and is renamed.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# COMPARATOR LAYOUT
# PYTHON_EXE is a Python with the klayout module.
GDS := build/gds/sar_comp.gds

layout: $(GDS)

$(GDS): scripts/draw_sar_comp.py
	mkdir -p build/gds
	$(PYTHON_EXE) scripts/draw_sar_comp.py $@

picture: $(GDS)
	klayout -zz -rd gds=$(GDS) -rd png=doc/sar_comp_layout.png -r scripts/draw_sar_comp.py

# WHOLE CONVERTER AT TYPICAL
typical: cosim layout
	signoff sim $(CONFIG) adc_step --corner tt

# BLOCK BENCHES AT THE THREE CORNERS
BLOCK_BENCHES := sampler_tau sampler_hold cdac_settle comp_trim comp_decide comp_noise vcm_check boost_ramp

blocks: layout
	signoff sim $(CONFIG) $(BLOCK_BENCHES) --corner tt,ss_cold,ff_hot

# RECORDS OUTSIDE CI
# Each writes a committed record in doc/, failures too.
CROSSINGS := benches/crossings.toml
YIELD_SAMPLES := 200
YIELD_JOBS ?= 2
CROSSINGS_JOBS ?= 2

crossings: cosim layout
	-signoff run -j $(CROSSINGS_JOBS) $(CROSSINGS)
	$(PYTHON) scripts/records.py crossings build/signoff/crossings/spec/values.csv \
	    "signoff run $(CROSSINGS)" "$$(git rev-parse --short HEAD)" > doc/crossings.rst

yield: cosim layout
	-signoff sim -j $(YIELD_JOBS) $(CONFIG) comp_offset --corner ss_cold --samples $(YIELD_SAMPLES) --out build/signoff/yield
	$(PYTHON) scripts/records.py yield build/signoff/yield/spec/values.csv $(YIELD_SAMPLES) \
	    "signoff sim $(CONFIG) comp_offset --corner ss_cold --samples $(YIELD_SAMPLES)" \
	    "$$(git rev-parse --short HEAD)" > doc/yield.rst

# The synthesised logic on kit cells in place of the co-simulation view, at ss_cold. The record
# keeps the command's figures as printed, failures too.
gate_level: layout
	scripts/gate_level.sh
	-signoff sim $(CONFIG) gate_level --corner ss_cold 2>&1 | tee build/gate_level/figures.txt
	{ echo "Gate-level run at ss_cold"; echo "========================="; echo; \
	  echo "Made outside CI at commit $$(git rev-parse --short HEAD) by \`\`make gate_level\`\`, which runs:"; \
	  echo; echo "::"; echo; echo "   signoff sim $(CONFIG) gate_level --corner ss_cold"; echo; \
	  echo "Its output:"; echo; echo "::"; echo; sed 's/^/   /' build/gate_level/figures.txt; } > doc/gate_level.rst

# The transistor record runs for about 12 minutes on one core, the model beside it.
NYQUIST := benches/nyquist.toml

nyquist: cosim layout
	-signoff run -j 2 $(NYQUIST)
	$(PYTHON) scripts/records.py nyquist build/signoff/nyquist/spec/values.csv \
	    "signoff run $(NYQUIST)" "$$(git rev-parse --short HEAD)" > doc/nyquist.rst

# DATASHEET PLOTS
# Read from the last whole sign-off run (make signoff). Matplotlib serves these plots alone, so it
# is installed here and not for CI.
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_datasheet.py build/signoff/sar/spec doc

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole, all at once, then the logs and the pending list
# are printed. A configuration that fails fails the target.
signoff: cosim layout
	mkdir -p build/logs
	status=0; pids=(); configs=(); \
	for config in signoff/*.toml; do \
	    case "$$config" in *.limits.toml) continue ;; esac; \
	    signoff run "$$config" > build/logs/$$(basename "$$config" .toml).log 2>&1 & \
	    pids+=($$!); configs+=("$$config"); \
	done; \
	for index in "$${!pids[@]}"; do \
	    wait "$${pids[$$index]}" || status=1; \
	    echo "=== signoff run $${configs[$$index]}"; \
	    cat build/logs/$$(basename "$${configs[$$index]}" .toml).log; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
