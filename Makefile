# dawnotch
PYTHON ?= python3
LO ?= 1.0e9
RANGE ?= hi
TONES ?= 1.0e9:-30,1.06e9:-30
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.PHONY: tb zeros sizing test install-python

# Python packages of the benches, model and tests
install-python:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

tb: install-python
	$(PYTHON) -m dawnotch.tb --lo $(LO) --range $(RANGE) --tones "$(TONES)"

zeros: install-python
	$(PYTHON) -m dawnotch.zeros --range $(RANGE) $(if $(BAND),--band $(BAND))

sizing: install-python
	$(PYTHON) -m dawnotch.sizing

test: install-python
	$(PYTHON) -m pytest -v tests
