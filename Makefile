# ============================================================================
# Makefile                 Gadmora set-up, main run, tests and sign-off
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/gadmora.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all setup run test blocks layout crossings logic flow plots plots-bode plots-zero resolution model linearity signoff clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# typical transfer at C1 = C2 = 10 pF: T1, T2 and the recovered ratio
run: setup
	signoff sim $(CONFIG) transfer --corner tt --at c1=10e-12

test: setup
	$(PYTHON) -m pytest -q tests

# block benches at every corner
blocks: setup
	for corner in $(CORNERS); do \
	  for bench in refnet int_ac compa_delay compb_delay compb_noise bias_startup; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	  signoff sim $(CONFIG) drvbuf_step --corner $$corner --at c1=15e-12,25e-12 || exit 1; \
	  signoff sim $(CONFIG) drvbuf_ac --corner $$corner --at c1=2e-12,30e-12 || exit 1; \
	  signoff sim $(CONFIG) stability --corner $$corner --at c1=5e-12,15e-12 || exit 1; \
	done

# integrator core GDS from its gdstk script
layout:
	mkdir -p build/gds
	$(PYTHON) layout/gadmora_int.py build/gds/gadmora_int.gds

# self-checking Icarus bench of the mixer RTL
logic:
	$(PYTHON) -m gadmora.logic_bench

# mixer logic through the stock flow: slack and violations
flow:
	bash flow/run.sh

# block benches and transfer at the crossings, outside CI: writes doc/crossings.rst
crossings: setup layout
	$(PYTHON) doc/crossings.py

# datasheet figures: plots-zero runs 30 mismatch samples, about 6 min on 3 cores
plots: plots-bode plots-zero

plots-bode: setup layout
	signoff sim $(CONFIG) stability --corner tt --at c1=5e-12 --out build/plots/stability
	$(PYTHON) doc/bode.py

plots-zero: setup layout
	signoff sim $(CONFIG) zero --corner tt --samples 30 -j 3 --out build/plots/zero
	$(PYTHON) doc/zero_histogram.py

# ratio resolution from the noise spectra at tt: writes doc/resolution.rst
resolution: setup layout
	signoff sim $(CONFIG) jitter_noise --corner tt --at c1=5e-12,10e-12,15e-12 -j 3 --out build/plots/jitter
	$(PYTHON) doc/resolution.py

# model against the transistors at tt
model: setup layout
	signoff sim $(CONFIG) model --corner tt --out build/model/tt

# model linearity in 0.1 pF steps, zero-error spread and the ratio plots, outside CI:
# writes doc/linearity.rst, doc/linearity.png and doc/ratio_error.png
linearity: setup layout
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	$(PYTHON) doc/linearity.py build/model

signoff: setup layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
