# Topkern

PYTHON ?= .venv/bin/python
TOPKERN = $(PYTHON) -m topkern.cli

.PHONY: all venv views refresh figures test unit signoff engine-op engine-op-dense gate-step mirror-mc loop \
	bias-share bias-share-cross mismatch-groups

all: views figures

venv: .venv/bin/python

.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'

views: venv
	$(TOPKERN) views

refresh: venv
	$(TOPKERN) views --commit

figures: venv
	$(TOPKERN) figures

unit: venv
	$(PYTHON) -m pytest -v tests

signoff: views
	signoff run signoff/gabor_row.toml

test: unit mirror-mc engine-op gate-step signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

engine-op: views
	bash benches/engine_op.sh

# The dense engine on its schematic at the corners and the hot crossing, beside the record's engine
engine-op-dense: views
	ENGINE_OP_CONFIG=signoff/engine_op_dense.toml ENGINE_OP_BENCH=engine_op_dense \
	ENGINE_OP_CORNERS="tt ss_hot ff_cold ff_hot_low" ENGINE_OP_NETLISTS=schematic bash benches/engine_op.sh

gate-step: views
	bash benches/gate_step.sh

mirror-mc: venv
	rm -rf build/mirror_mc
	$(PYTHON) -m topkern.mirror_mc --out build/mirror_mc --jobs 2

# Each core line's servo loop at the corners and both crossings, every calibrated kernel; the extracted
# row unless LOOP_ROW=--schematic
LOOP_ROW ?=
loop: views
	$(PYTHON) -m topkern.loop_run corners $(LOOP_ROW)

# Compute gabor_bias's share at the three corners for kernel 1 and at tt for kernels 2 to 4, outside CI
bias-share: views
	$(PYTHON) -m topkern.bias_share run --jobs 2

# Shift the most telling servo device of the largest line at tt and compare with the share's prediction
bias-share-cross: venv
	$(PYTHON) -m topkern.bias_share crosscheck

# Kernel 1's mismatch by device group on the schematic row, seeds 1 to 30; the engine's groups at tt only.
# Run every corner even when one has failed runs, then fail.
mismatch-groups: venv
	status=0; \
	$(PYTHON) benches/mismatch_groups.py --corner tt --seeds 30 --jobs 2 all bias bias-groups engine-groups || status=1; \
	$(PYTHON) benches/mismatch_groups.py --corner ss_hot --seeds 30 --jobs 2 all bias bias-groups || status=1; \
	$(PYTHON) benches/mismatch_groups.py --corner ff_cold --seeds 30 --jobs 2 all bias bias-groups || status=1; \
	exit $$status
