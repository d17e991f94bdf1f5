# apus-weave
CORNER ?= tt
PYTHON ?= python3
# the kit's PCells need a Python with the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
RUNS = build/bench
SIGNOFF_BENCHES = line window model logic reset vctrl_ripple
MISMATCH_SAMPLES ?= 30
PORT_LINE_CORNERS = tt slow fast slow_low_cold
PORT_SELECTOR_CORNERS = tt slow slow_low_cold
PORT_FIT ?= tests/cases/model_tt.json
BENCHES = line_tuning line_taps cp_currents cp_clamp pfd_reset hlock_window satcmp_levels refrx_edge mult_pulses mult_cin mult_outen loop_behavioural

.PHONY: all setup test layout layout-plot line-drawn port-note port-line port-selector port-range sampler_window mismatch mismatch-samples loop loop-35mhz loop-halfstep loop-full signoff benches $(BENCHES) $(SIGNOFF_BENCHES) clean

all: test

# Python packages the benches and tests import, and the drawn line that signoff checks
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(MAKE) layout

# the drawn line, build/layout/line.gds
layout:
	$(LAYOUT_PYTHON) layout/line.py

# the same, with its picture for the design document
layout-plot:
	$(LAYOUT_PYTHON) layout/line.py --plot doc/line_layout.png

# bench line on the extracted line alone, at one corner
line-drawn:
	signoff sim signoff/apus_weave_line.toml line --corner $(CORNER) --out build/signoff/line-drawn-$(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# closed loop at one corner, as CI runs it
loop:
	signoff sim signoff/apus_weave.toml loop --corner $(CORNER) --out build/signoff/loop

# recorded outside CI: the same loop at 35 MHz
loop-35mhz:
	APUS_FREF_MHZ=35 signoff sim signoff/apus_weave.toml loop --corner $(CORNER) --out build/signoff/loop-35mhz

# recorded outside CI, after make loop: both runs again at half the time step, and the phase errors of the two compared
loop-halfstep:
	signoff sim signoff/apus_weave.toml loop_halfstep --corner $(CORNER) --out build/signoff/loop-halfstep
	$(PYTHON) -m weave.loop_bench build/signoff/loop/spec/loop/$(CORNER) build/signoff/loop-halfstep/spec/loop_halfstep/$(CORNER)

# recorded outside CI: the whole macro on transistors from the preset voltage, 40 cycles (APUS_FREF_MHZ=25 for review case R2)
loop-full:
	signoff sim signoff/apus_weave.toml loop_full --corner $(CORNER) --out build/signoff/loop-full

# one bench of the configuration at one corner
$(SIGNOFF_BENCHES):
	signoff sim signoff/apus_weave.toml $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# bench mismatch nominal at one corner, and its fixed-seed samples at typical as signoff runs them
mismatch:
	signoff sim signoff/apus_weave.toml mismatch --corner $(CORNER) --samples 0 --out build/signoff/mismatch-$(CORNER)

mismatch-samples:
	signoff sim signoff/apus_weave.toml mismatch --corner tt --samples $(MISMATCH_SAMPLES) --out build/signoff/mismatch-samples

signoff:
	signoff run signoff/apus_weave.toml

benches: $(BENCHES) sampler_window

# thresholds beside the pump's balance at the 50 and 25 MHz lock points, then the duty cases on the 50 MHz bias
sampler_window:
	$(PYTHON) benches/sampler_window.py $(CORNER) $(RUNS)/sampler_window-$(CORNER)

# simulations behind doc/port_note.md
port-note: port-line port-selector port-range

port-line:
	for corner in $(PORT_LINE_CORNERS); do scripts/runbench benches/port_line.spice $$corner $(RUNS)/port_line-$$corner \
	  && grep -h 'Total analysis time' $(RUNS)/port_line-$$corner/run.log || exit 1; done

port-selector:
	for corner in $(PORT_SELECTOR_CORNERS); do scripts/runbench benches/port_selector.spice $$corner $(RUNS)/port_selector-$$corner \
	  && grep -h 'Total analysis time' $(RUNS)/port_selector-$$corner/run.log || exit 1; done

port-range:
	$(PYTHON) benches/port_range.py $(PORT_FIT) build/port/range

$(BENCHES):
	scripts/runbench benches/$@.spice $(CORNER) $(RUNS)/$@-$(CORNER)

clean:
	rm -rf build
