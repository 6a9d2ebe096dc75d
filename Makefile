# soartx: build, benches and checks

CORNER ?= tt
PYTHON := build/venv/bin/python
CONFIG := signoff/soartx.toml
NOT_BUILT = echo "$@: not built yet; it stands on signoff/pending" >&2; exit 2

.PHONY: all venv channel test check signoff lane ibis budget wireload clean

all: venv channel

# PYTHON ENVIRONMENT
build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: build/venv/.done

# CHANNEL
# The committed ladder must equal what its generator writes now.
channel: venv
	$(PYTHON) -m model.channel --write build/channel
	diff -q build/channel/channel14.sp channel/channel14.sp
	diff -q build/channel/channel17.sp channel/channel17.sp

# CHECKS
test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

check: all test signoff

# BENCHES
lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

ibis budget wireload:
	@$(NOT_BUILT)

clean:
	rm -rf build
