# lullwake
CONFIG := signoff/lullwake.toml
PYTHON ?= python3

.PHONY: setup test tone signoff pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

tone:
	signoff sim $(CONFIG) tone --corner typical

signoff:
	signoff run $(CONFIG)

pending:
	@grep -v '^\s*\(#\|$$\)' signoff/pending

clean:
	rm -rf build
