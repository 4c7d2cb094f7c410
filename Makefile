# BOORA

CONFIG := signoff/boora.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all test pytest signoff sim typical rate-check step-worst pending clean

all: test

# unit tests of the measurement and trim code
pytest:
	python3 -m pytest -v tests

# every configuration under signoff/, then the open items
signoff:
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
	signoff sim $(CONFIG) trip --corner tt --at rate=0.025

# step response of a part whose trip lies near 1.54 V (code 1000) at slow_cold
step-worst:
	signoff sim $(CONFIG) step --corner slow_cold --at trim=8

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
