# lullwake
CONFIG := signoff/lullwake.toml
PYTHON ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: setup test tone layout picture signoff pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

tone:
	signoff sim $(CONFIG) tone --corner typical

# The kit's PCells load only inside klayout, with KLAYOUT_PATH set
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/integrator1.py

picture: layout
	klayout -zz -r tools/layout_picture.py

signoff:
	signoff run $(CONFIG)

pending:
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
