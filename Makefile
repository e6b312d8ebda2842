# ============================================================================
# Makefile                 Gadmora set-up, main run, tests and sign-off
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/gadmora.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all setup run test blocks layout crossings logic flow plots plots-bode plots-zero plots-ringing resolution model linearity signoff clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# typical transfer at C1 = C2 = 10 pF: T1, T2 and the recovered ratio; the
# converter benches read the core's GDS, so draw it first
run: setup layout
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
	  signoff sim $(CONFIG) drvbuf_ac --corner $$corner --at c1=5e-12,15e-12 --at cpar=0,10e-12 || exit 1; \
	  signoff sim $(CONFIG) stability --corner $$corner --at c1=5e-12,15e-12 --at cextout=0,10e-12 \
	    --at cextinn=0,10e-12 --at cextdrv=0,10e-12 -j 8 || exit 1; \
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
plots: plots-bode plots-zero plots-ringing

# loop gain at tt and ff_hot, C1 = 5 pF, without and with 10 pF from SNS_DRV
# and SNS_OUT to ground; every load is given, else sim runs the rows' whole grid.
# The old runs are removed first and the leading - draws the plot even when sim
# exits 1 on a missed row; bode.py fails if a run left no curve.
plots-bode: setup layout
	rm -rf build/plots/stability
	-signoff sim $(CONFIG) stability --corner tt,ff_hot --at c1=5e-12 --at cextout=0 --at cextinn=0 --at cextdrv=0 \
	  -j 2 --out build/plots/stability/bare
	-signoff sim $(CONFIG) stability --corner tt,ff_hot --at c1=5e-12 --at cextout=10e-12 --at cextinn=0 \
	  --at cextdrv=10e-12 -j 2 --out build/plots/stability/loaded
	$(PYTHON) doc/bode.py

plots-zero: setup layout
	signoff sim $(CONFIG) zero --corner tt --samples 30 -j 3 --out build/plots/zero
	$(PYTHON) doc/zero_histogram.py

# SNS_COM and SNS_OUT around an edge of comparator A at ff_hot, C1 = 5 pF, with
# 10 pF from SNS_DRV and SNS_OUT to ground: one transfer run of some minutes.
# The old run is removed first and the leading - draws the plot even when the
# run misses its row; ringing.py fails if the run wrote no ringing.txt.
plots-ringing: setup layout
	rm -rf build/plots/ringing
	-signoff sim $(CONFIG) transfer --corner ff_hot --at c1=5e-12 --at cextout=10e-12 --at cextdrv=10e-12 \
	  --at wave=1 --out build/plots/ringing
	$(PYTHON) doc/ringing.py

# ratio resolution from the noise spectra at tt: writes doc/resolution.rst
resolution: setup layout
	signoff sim $(CONFIG) jitter_noise --corner tt --at c1=5e-12,10e-12,15e-12 -j 3 --out build/plots/jitter
	$(PYTHON) doc/resolution.py

# model against the transistors at tt
model: setup layout
	signoff sim $(CONFIG) model --corner tt --out build/model/tt

# model linearity in 0.1 pF steps at the three corners, and the zero-error
# spread of the model beside the transistors' (plots-zero), outside CI: the
# comparators' offset rows run their 30 mismatch samples at both decision
# levels; writes doc/linearity.rst, doc/linearity.png and doc/ratio_error.png
# The leading - goes on when sim exits 1 on a missed row (model_agreement is
# open); linearity.py fails if a run left no parameters or figures.
linearity: setup layout plots-zero
	rm -rf build/model
	-signoff sim $(CONFIG) model --corner tt --out build/model/tt
	-signoff sim $(CONFIG) model --corner ss_cold --out build/model/ss_cold
	-signoff sim $(CONFIG) model --corner ff_hot --out build/model/ff_hot
	signoff sim $(CONFIG) compa_offset --corner tt --at cm=0.42,0.58 -j 4 --out build/model/offsets/samples/compa_offset
	signoff sim $(CONFIG) compb_offset --corner tt --at cm=0.4778,0.5222 -j 4 --out build/model/offsets/samples/compb_offset
	$(PYTHON) doc/linearity.py build/model

signoff: setup layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
