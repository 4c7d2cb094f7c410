# BOORA

CONFIG := signoff/boora.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all test pytest model layout signoff sim typical rate-check step-worst crossings pending clean

all: test

# unit tests of the measurement and trim code
pytest:
	python3 -m pytest -v tests

# Verilog-A model
model: build/model/boora.osdi

build/model/boora.osdi: model/boora.va
	mkdir -p build/model
	openvaf model/boora.va -o $@

# drawn core
layout:
	python3 layout/boora_core.py build/layout/boora_core.gds

# every configuration under signoff/, then the open items
signoff: model layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: pytest signoff

# one bench at one corner while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole monitor at typical
typical:
	signoff sim $(CONFIG) function --corner tt

# trip bench at half the crossing rate, to show the lag of the trip measurement
rate-check:
	signoff sim $(CONFIG) trip --corner tt --samples 0 --at rate=0.025

# step response of a part whose trip lies near 1.54 V (code 1000) at slow_cold
step-worst:
	signoff sim $(CONFIG) step --corner slow_cold --at trim=8 --at low=1.5 --at edge=100n

# shortest benches at the crossings of process, supply, temperature and passives beyond the locked corners
crossings:
	signoff sim benches/crossings.toml trip por step recovery dip iq function --samples 0 \
	  --corner slow_cold,ff_hot_low,ss_passives_low,ff_passives_high --out build/crossings

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
