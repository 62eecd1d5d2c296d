CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := step startup reject noise

PYTHON_EXE ?= python3

.PHONY: all rtl layout picture table test pytest signoff linearity crossed tone

all: table

rtl:
	$(MAKE) -C rtl

layout:
	$(PYTHON_EXE) layout/crlpf_rotor.py build/layout/crlpf_rotor.gds

picture: layout
	$(PYTHON_EXE) layout/plot.py build/layout/crlpf_rotor.gds doc/crlpf_rotor.png

# the four whole-filter benches at typical, side by side
# signoff sim exits non-zero for any row it could not judge (model_agreement while the model is missing),
# so the tables are printed first and the status after them
table: rtl layout
	@mkdir -p build
	@pids=""; for bench in $(BENCHES); do \
	    signoff sim signoff/crlpf.toml $$bench --corner tt --samples 0 > build/$$bench.tt.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	head -n 2 build/signoff/crlpf.sim.step/spec/table.md; \
	for bench in $(BENCHES); do tail -n +3 build/signoff/crlpf.sim.$$bench/spec/table.md || status=1; done; \
	exit $$status

pytest:
	python3 -m pytest -q tests

# the drawn block's configuration runs on one core, which keeps KLayout's DRC on one thread
signoff: rtl layout
	@for config in $(CONFIGS); do \
	    case $$config in *_rotor.toml) cores="-j 1";; *) cores="";; esac; \
	    signoff run $$config $$cores || exit 1; \
	done

test: pytest signoff

# step and startup again at the default and a tight reltol, runs under build/accuracy, not part of test
.PHONY: accuracy
accuracy: rtl layout
	python3 benches/accuracy.py

# design runs outside CI, recorded in the README
EXTRA := signoff/extra/crlpf_extra.toml
CROSSED := ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives

linearity: rtl layout
	signoff sim $(EXTRA) switch_levels --corner ss_cold --samples 0
	signoff sim $(EXTRA) matrix_step --corner ss_cold --samples 0

crossed: rtl layout
	@for bench in gm noise phases rotor_cr; do for corner in $(CROSSED); do \
	    signoff sim $(EXTRA) $$bench --corner $$corner --samples 0 --out build/signoff/crossed.$$bench.$$corner \
	        > build/crossed.$$bench.$$corner.log 2>&1; \
	    echo "$$bench $$corner exit $$?"; \
	done; done

# the whole filter's distortion at 100 kHz, beside the model's
tone: rtl layout
	signoff sim $(EXTRA) tone --corner tt --samples 0 --out build/signoff/extra.tone.tt
