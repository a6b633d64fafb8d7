# madrigal-txclk

PYTHON ?= python3
CORNER ?= tt
LOOP_RUN = build/signoff/txclk.sim.loop/spec/loop/$(CORNER)

.PHONY: setup layout layout-picture plate-caps loop blocks sampler-offset logic logic-long results test signoff clean

BLOCKS = bias regulator charge_pump pfd bang_bang
CORNERS = tt ss ff

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The DTC's layout, written by its script, and a GDS of it for the picture
layout:
	mkdir -p build/layout
	$(MAGIC) layout/dtc.tcl > build/layout/dtc.log 2>&1; \
	  grep -q "^layout/dtc.mag written" build/layout/dtc.log || { tail -20 build/layout/dtc.log; exit 1; }
	grep -E "^(periphery|layout)" build/layout/dtc.log
	echo 'load layout/dtc.mag; gds write build/layout/dtc.gds; quit -noprompt' > build/layout/gds.tcl
	$(MAGIC) build/layout/gds.tcl > build/layout/gds.log 2>&1 || { tail -20 build/layout/gds.log; exit 1; }
	echo "build/layout/dtc.gds written"

# Plate capacitances of the extracted layout and the bit weights' errors they give
plate-caps: layout
	signoff extract signoff/dtc.toml dtc
	$(PYTHON) layout/plate_caps.py build/extracted/dtc.spice

layout-picture: layout
	$(PYTHON_EXE) doc/dtc_layout.py build/layout/dtc.gds doc/dtc_layout.png

LOOP_VDD_tt = 1.8
LOOP_VDD_ss = 1.71
LOOP_VDD_ff = 1.89

LOOP_ENV = SIGNOFF_CORNER=$(CORNER) SIGNOFF_VDD=$(LOOP_VDD_$(CORNER)) SIGNOFF_DIR=$(LOOP_RUN) \
	SIGNOFF_HEADER=$(LOOP_RUN)/header.spice SIGNOFF_NETLIST=$(LOOP_RUN)/cells.spice \
	SPICE_USERINIT_DIR=build/signoff/txclk.sim.loop/spice

# The sign-off form first, then the whole transistor run from its locked start
loop: setup
	signoff sim signoff/txclk.toml loop --corner $(CORNER)
	$(LOOP_ENV) $(PYTHON) model/txclk_loop.py full
	$(PYTHON) model/plot_lock.py $(LOOP_RUN)/lock $(CORNER) doc/lock_transient_$(CORNER).png

# Block benches that carry no locked row, so signoff run leaves them out
blocks: setup
	for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  signoff sim signoff/txclk.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

SAMPLER_RUNS = tt:10 tt:30 ss:30 ff:30
SAMPLER_OUT = build/sampler_offset

# Sampler offset under mismatch: the sign-off row's own samples, then 30 at each corner
# Every run is recorded before a failure is passed on, so failed samples reach the page. signoff
# sim holds every run to the row's tt limit, so only the row's own run (tt, 10 samples) passes its
# verdict on, and the page's script fails on any run or sample that printed no figure.
sampler-offset: setup
	status=0; for run in $(SAMPLER_RUNS); do corner=$${run%:*}; samples=$${run#*:}; \
	  signoff sim signoff/txclk.toml sampler_offset --corner $$corner --samples $$samples -j 3 \
	    --out $(SAMPLER_OUT)/$${corner}_$$samples || [ "$$run" != tt:10 ] || status=1; done; \
	$(PYTHON) doc/sampler_offset.py --build $(SAMPLER_OUT) $(SAMPLER_RUNS) && exit $$status

logic: setup
	$(PYTHON) tests/logic/run_logic.py --simulator verilator

# Logic cases of more than about 200000 reference cycles, outside CI
logic-long: setup
	$(PYTHON) tests/logic/run_logic.py --long --simulator verilator --out build/logic_long

results:
	$(PYTHON) doc/results.py

test: setup layout
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/txclk.toml
	signoff run signoff/dtc.toml

clean:
	rm -rf build
