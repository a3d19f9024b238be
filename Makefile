PYTHON ?= python3
VENV ?= .venv
CORNER_FLAGS = --corner tt --temp 25 --vdd 1.8
CELLS = inv_1,nand2_1,nor2_2,clkinv_4,xor2_1
LIB = build/lib/umfit__tt_025C_1v80.lib

# the work tree comes first on the path, so a copy of the project runs its own code
UMFIT = PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m umfit

.PHONY: run test venv lib surrogate unit check signoff results clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

venv: $(VENV)/installed

run: venv
	$(UMFIT) run

lib: venv
	$(UMFIT) liberty $(CORNER_FLAGS) --cells $(CELLS)

surrogate: venv
	$(UMFIT) fit --devices

# one pytest worker for each core that this process may run on, which taskset can hold below the machine's count
CORES = $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")

unit: venv
	@start=$$(date +%s); \
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -p no:cacheprovider -n $(CORES) --junitxml=build/pytest.xml; status=$$?; \
	count=$$($(VENV)/bin/python -c "import xml.etree.ElementTree as t; print(t.parse('build/pytest.xml').getroot().find('testsuite').get('tests'))"); \
	echo "budget: unit tests: $$count tests, $$(( $$(date +%s) - start )) s"; exit $$status

# the extraction tests, the device checks, the device surrogate's validation and max_capacitance, all run even when one fails
check: venv
	@status=0; \
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/test_extract.py || status=1; \
	$(UMFIT) check || status=1; \
	exit $$status

signoff:
	@start=$$(date +%s); \
	signoff run signoff/umfit.toml; status=$$?; \
	echo "budget: signoff run with $$(grep -c '^\[\[fault\]\]' signoff/umfit.toml) fault(s): $$(( $$(date +%s) - start )) s"; exit $$status

results: venv
	$(UMFIT) results

test: venv
	rm -f $(LIB)
	$(MAKE) --no-print-directory unit
	$(UMFIT) run
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory results

clean:
	rm -rf build
