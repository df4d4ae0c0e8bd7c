# lullwake
CONFIG := signoff/lullwake.toml
PYTHON ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: setup test tone long_tone layout picture signoff pending crossings trim-zero start-up clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

tone: layout
	signoff sim $(CONFIG) tone --corner typical

# 1124 clocks of the whole modulator, about two hours of CPU
long_tone: layout
	signoff sim $(CONFIG) long_tone --corner typical

# The kit's PCells load only inside klayout, with KLAYOUT_PATH set
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/integrator1.py

picture: layout
	klayout -zz -r tools/layout_picture.py

signoff:
	signoff run $(CONFIG)

pending:
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# Block benches at the crossed corners of crossings/lullwake.toml, outside CI
CROSSINGS := crossings/lullwake.toml
CROSSING_CORNERS := ss_cold_bcs ff_hot_low ff_wcs
CROSSING_BENCHES := quantizer_tran ota1_ol ota2_ol ota1_offset comparator_tran dac_step bank_ron bias_op integrator1_alone
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))
CROSSING_JOBS ?= 2

# A failed run keeps its log and lets the others go on, so every result can be recorded
crossings: layout
	rm -rf build/crossings
	@$(MAKE) --no-print-directory -j$(CROSSING_JOBS) $(CROSSING_RUNS)
	@echo "crossings: figures"
	@cat $(CROSSING_RUNS) | grep -E '^[a-z0-9_]+ [a-z0-9_]+: ' || true
	@echo "crossings: runs that failed"
	@grep -L -x 'exit 0' $(CROSSING_RUNS) || true

build/crossings/%.log:
	@mkdir -p $(@D)
	@echo "crossings: start $(basename $*) at $(patsubst .%,%,$(suffix $*))"
	@OMP_NUM_THREADS=1 signoff sim $(CROSSINGS) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) -j 1 \
		--out build/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@
	@echo "crossings: done $(basename $*) at $(patsubst .%,%,$(suffix $*)), $$(tail -1 $@)"

# Both trim codes at 0 at the slow and fast corners, outside CI
trim-zero: layout
	signoff sim $(CONFIG) trim_zero --corner slow,fast -j 2 --out build/trim_zero

# Op-amp start-up with the banks shorted through the hold, with mismatch, outside CI
start-up:
	signoff sim studies/lullwake.toml start_up -j 2 --out build/start_up

clean:
	rm -rf build
