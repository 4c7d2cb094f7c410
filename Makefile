# BOORA

CONFIG := signoff/boora.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all test pytest model layout signoff sim typical rate-check step-worst crossings model-fit ramp-rate yield \
	dvbe plots pending clean race-edge race-falls idle detector-level

all: test

# unit tests of the measurement and trim code
pytest:
	python3 -m pytest -v tests

# Verilog-A model
model: build/model/boora.osdi

build/model/boora.osdi: model/boora.va
	mkdir -p build/model
	openvaf model/boora.va -o $@

# every drawn block
BLOCKS := boora_core boora_divider boora_bias boora_stage2 boora_hold boora_output

layout:
	@for block in $(BLOCKS); do python3 layout/$$block.py build/layout/$$block.gds || exit 1; done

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

# dips that arrive within a few nanoseconds of the end of the release time at the 1.71 V corners
race-edge:
	python3 -m boora.race_edge

# dips during the release time on 0.3, 1 and 3 us falls, every corner
race-falls:
	signoff sim $(CONFIG) race --corner tt,slow_cold,fast_hot,sf_cold,fs_hot --at edge=300n,1u,3u --at dwell=1.5u \
	  --out build/race-falls

# a 10 us dip to 1.5 V 60 us and 1 ms after power-up, every corner
idle:
	signoff sim $(CONFIG) recovery --corner tt,slow_cold,fast_hot,sf_cold,fs_hot --at low=1.5 --at dwell=10u \
	  --at start=60u,1m --at temp=-40,105 --out build/idle

# the drop detector's level against the comparator's rising threshold, in mismatch samples at every corner
detector-level:
	signoff sim benches/level.toml level --corner tt,slow_cold,fast_hot,sf_cold,fs_hot --out build/detector-level

# shortest benches at the crossings of process, supply, temperature and passives beyond the locked corners
crossings:
	signoff sim benches/crossings.toml trip por step recovery dip race ripple release valid hold iq function --samples 0 \
	  --corner slow_cold,ff_hot_low,ss_passives_low,ff_passives_high --out build/crossings

# model fitted at every corner, from block runs on the drawn core
ALL_CORNERS := tt,slow_cold,fast_hot,sf_cold,fs_hot
RUN ?= build/signoff/boora

model-fit: model layout
	signoff sim $(CONFIG) model --corner $(ALL_CORNERS) --samples 0 --out build/model-fit

# trip against supply ramp rate, model and transistors
ramp-rate: model-fit
	python3 -m boora.records ramp-rate --run build/model-fit --out build/records

# thousand-sample yield of the model, spread from the mismatch samples of a sign-off run
yield: model-fit
	python3 -m boora.records yield --run build/model-fit --mismatch $(RUN) --out build/records

# dVBE slope of the core's own PNPs
dvbe: layout
	signoff sim $(CONFIG) dvbe --corner $(ALL_CORNERS) --samples 0 --out build/dvbe

# datasheet plots from a sign-off run, the records and the waveform bench
plots: model layout
	signoff sim benches/plots.toml wave --corner tt --samples 0 --out build/plots/wave
	python3 doc/plots.py --run $(RUN) --records build/records --wave build/plots/wave/spec/wave/tt --out doc

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
