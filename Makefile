# madrigal-txclk

PYTHON ?= python3
CORNER ?= tt
LOOP_RUN = build/signoff/txclk.sim.loop/spec/loop/$(CORNER)

.PHONY: setup loop test signoff clean

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

loop: setup
	signoff sim signoff/txclk.toml loop --corner $(CORNER)
	$(PYTHON) model/plot_lock.py $(LOOP_RUN)/lock doc/lock_transient.png

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/txclk.toml

clean:
	rm -rf build
