CONFIG := signoff/skifuse.toml
CORNER ?= tt
# The kit comes from the environment, and only targets that use it stop without it.
KIT_ROOT = $(or $(PDK_ROOT),$(error PDK_ROOT is not set; it must name the folder that holds sky130A))

.PHONY: all rtl model model-verilator generated check-generated port-drivers test boot sim signoff layout layout-plot plots crossings budget budget-report budget-samples clean

all: rtl

# RTL

RTL_SOURCES := rtl/skifuse_cosim.sv rtl/skifuse_logic.sv

rtl: build/rtl/skifuse_cosim.vvp

build/rtl/skifuse_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL_SOURCES)

# MODEL
# The model's threshold with its built-in typical parameters; PARAMETERS= takes a file that
# the model bench wrote.

MODEL_SOURCES := rtl/skifuse_logic.sv model/skifuse_core_model.sv model/skifuse_model.sv
MODEL_ARGS := $(if $(PARAMETERS),+skifuse_parameters=$(abspath $(PARAMETERS)))

model: build/model/model_threshold.vvp
	vvp -n $< $(MODEL_ARGS)

build/model/model_threshold.vvp: $(MODEL_SOURCES) benches/model_threshold.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

model-verilator:
	verilator --binary --timing -Wno-fatal --top-module model_threshold -Mdir build/model/verilator \
		$(MODEL_SOURCES) benches/model_threshold.sv
	build/model/verilator/Vmodel_threshold $(MODEL_ARGS)

# GENERATED NETLISTS

generated:
	python3 netlist/gen_array.py
	python3 benches/gen_patterns.py

check-generated: generated
	git diff --exit-code -- netlist/bitcell_column.sp netlist/fuse_array.sp benches/fuse_patterns.sp

# The cells that the routed logic puts on the core outputs, for the benches, from a flow run
# in FLOW_RUN. The flow bench fails its row flow_port_cells while this file is out of date.
FLOW_RUN ?= build/flow

port-drivers:
	bash flow/run.sh $(FLOW_RUN)
	python3 flow/port_drivers.py write $(FLOW_RUN)/results/sky130hd/skifuse_logic/base/6_final.v benches/port_drivers.sp

# TESTS

test: rtl check-generated
	python3 -m pytest -q tests

# SIMULATION

boot: rtl layout
	signoff sim $(CONFIG) boot --corner $(CORNER) --at pattern=0

# MODE=1 reads at margin low and MODE=2 at margin high, for the benches that take a mode.
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 $(if $(MODE),--at mode=$(MODE))

signoff: rtl layout
	signoff run $(CONFIG)

# LAYOUT

layout:
	magic -dnull -noconsole -rcfile $(KIT_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/column.tcl

# The committed picture of the column for the README
layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/column.gds -rd png=doc/column_layout.png

# DATASHEET PLOTS
# The access, wake and boot benches at tt, and the thresholds of a whole sign-off run.
# RUN names that run in the plots' notes, for example RUN="CI run of abc1234".

VALUES ?= build/signoff/skifuse/spec/values.csv

plots: rtl layout
	@test -n "$(RUN)" || { echo "plots: give RUN, the name of the run that wrote $(VALUES)"; exit 1; }
	signoff sim $(CONFIG) access --corner tt --samples 0 -j 1 --out build/plots/access
	signoff sim $(CONFIG) wake --corner tt --samples 0 -j 1 --out build/plots/wake
	signoff sim $(CONFIG) boot --corner tt --samples 0 --at pattern=2 -j 1 --out build/plots/boot
	python3 doc/plots.py --values $(VALUES) --access build/plots/access/spec/access/tt \
		--wake build/plots/wake/spec/wake/tt --boot build/plots/boot/spec/boot/tt_pattern_2.0 \
		--run-name "$(RUN)" --out doc

# CROSSINGS
# Once, outside CI: the shortest benches at the crossings of the specification's ranges.

CROSSINGS := ss_cold_typ,ff_hot_low_vdd,ff_hot_rc_high,ss_cold_rc_low,fs_hot_low_vdd

# Both runs go ahead while a row is missed at a crossing, and the target then fails with the
# first run's status.
crossings: rtl layout
	status=0; \
	signoff sim benches/crossings.toml access threshold modes wake --corner $(CROSSINGS) --samples 0 --out build/crossings || status=$$?; \
	signoff sim benches/crossings.toml threshold --corner fs_hot_low_vdd,ff_hot_low_vdd --samples 10 --out build/crossings_samples || status=$$?; \
	exit $$status

# OFFSET BUDGET
# Each matched group's share of the threshold's offset, at tt and fs_cold, on the schematic
# and on the extracted column, about 6 CPU minutes. The note compares the sum with the sigma
# of 40 mismatch samples from `make budget-samples` (15 minutes a corner on 2 cores), where
# those runs exist.

BUDGET_CORNERS := tt fs_cold
BUDGET_OUT ?= build/budget
SAMPLES ?= $(BUDGET_OUT)/samples
# The commit is recorded when the runs start, so a later report names the runs' own commit.
budget: layout
	@mkdir -p $(BUDGET_OUT)
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no | grep -q . && echo ' with local changes'; } \
		| tr -d '\n' > $(BUDGET_OUT)/commit
	for corner in $(BUDGET_CORNERS); do \
		signoff sim benches/budget.toml budget --corner $$corner --schematic -j 1 --out $(BUDGET_OUT)/schematic_$$corner || exit 1; \
		signoff sim benches/budget.toml budget --corner $$corner -j 1 --out $(BUDGET_OUT)/extracted_$$corner || exit 1; \
	done
	$(MAKE) budget-report

budget-report:
	@test -s $(BUDGET_OUT)/commit || { echo "budget-report: no $(BUDGET_OUT)/commit, run make budget first"; exit 1; }
	python3 benches/offset_budget.py report \
		$(foreach corner,$(BUDGET_CORNERS),--schematic $(corner)=$(BUDGET_OUT)/schematic_$(corner)/spec/budget/$(corner)/budget.csv) \
		$(foreach corner,$(BUDGET_CORNERS),--extracted $(corner)=$(BUDGET_OUT)/extracted_$(corner)/spec/budget/$(corner)/budget.csv) \
		$(foreach corner,$(BUDGET_CORNERS),$(if $(wildcard $(SAMPLES)_$(corner)/spec/threshold),--samples $(corner)=$(SAMPLES)_$(corner)/spec/threshold)) \
		--source "the budget runs in $(BUDGET_OUT) at commit $$(cat $(BUDGET_OUT)/commit)" --out doc/offset_budget.md

# signoff sim exits non-zero while a row such as offset_sigma_kept is missed, so its status is
# not taken here; the report reads every sample's own files and fails on a missing one.
budget-samples:
	for corner in $(BUDGET_CORNERS); do \
		signoff sim $(CONFIG) threshold --corner $$corner --samples 40 --schematic -j 2 --out $(SAMPLES)_$$corner; \
	done

clean:
	rm -rf build
