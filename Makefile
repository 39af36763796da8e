PYTHON ?= python3
CONFIG := signoff/aldex.toml

.PHONY: upconv test signoff results crossings clean

# Main job: the up-conversion bench at the typical corner
upconv:
	signoff sim $(CONFIG) upconv --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

results:
	$(PYTHON) -m aldex.results build/signoff/aldex README.md

clean:
	rm -rf build
