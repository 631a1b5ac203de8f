# settle-time: the README's two commands.
#   make run    characterise the embedded default (examples/default.toml) and write its Liberty
#   make test   the project's own tests
# Both set up what they need on a fresh clone: a venv with the package and its imports.
PYTHON ?= python3
VENV := .venv
export PDK := ihp-sg13g2

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

.PHONY: run test
run: $(VENV)/.installed
	$(VENV)/bin/settle-time run

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q
