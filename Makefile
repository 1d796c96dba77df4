# dawnotch
PYTHON ?= python3
LO ?= 1.0e9
RANGE ?= hi
TONES ?= 1.0e9:-30,1.06e9:-30
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.PHONY: tb zeros sizing test

tb:
	$(PYTHON) -m dawnotch.tb --lo $(LO) --range $(RANGE) --tones "$(TONES)"

zeros:
	$(PYTHON) -m dawnotch.zeros --range $(RANGE)

sizing:
	$(PYTHON) -m dawnotch.sizing

test:
	$(PYTHON) -m pytest -v tests
