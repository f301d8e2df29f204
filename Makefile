SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG = signoff/sultank.toml

.PHONY: all main test unit signoff clean

all: main

# Typical main bench: frequency, swing and supply current
main:
	$(SIGNOFF) sim $(CONFIG) main --corner tt

# What CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
