# apus-weave
CORNER ?= tt
PYTHON ?= python3
RUNS = build/bench
BENCHES = line_tuning line_taps cp_currents cp_clamp pfd_reset hlock_window sampler_window satcmp_levels refrx_edge mult_pulses mult_cin mult_outen loop_behavioural

.PHONY: all test loop loop-35mhz signoff benches $(BENCHES) clean

all: test

test:
	$(PYTHON) -m pytest -q tests

# closed loop at one corner, as CI runs it
loop:
	signoff sim signoff/apus_weave.toml loop --corner $(CORNER)

# recorded outside CI: the same loop at 35 MHz
loop-35mhz:
	APUS_FREF_MHZ=35 signoff sim signoff/apus_weave.toml loop --corner $(CORNER)

signoff:
	signoff run signoff/apus_weave.toml

benches: $(BENCHES)

$(BENCHES):
	scripts/runbench benches/$@.spice $(CORNER) $(RUNS)/$@-$(CORNER)

clean:
	rm -rf build
