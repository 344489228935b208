# rxfe: build, simulate and sign off

CONFIG := signoff/rxfe.toml
PYTHON ?= python3

.PHONY: all chain test pytest signoff setup lock

all: chain

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# main job: the whole chain at the typical corner
chain: setup
	signoff sim $(CONFIG) chain --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: setup pytest signoff
