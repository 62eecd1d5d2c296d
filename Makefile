CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := step startup reject noise

PYTHON_EXE ?= python3

.PHONY: all rtl layout picture table test pytest signoff

all: table

rtl:
	$(MAKE) -C rtl

layout:
	$(PYTHON_EXE) layout/crlpf_rotor.py build/layout/crlpf_rotor.gds

picture: layout
	$(PYTHON_EXE) layout/plot.py build/layout/crlpf_rotor.gds doc/crlpf_rotor.png

# the four whole-filter benches at typical, side by side
table: rtl
	@mkdir -p build
	@pids=""; for bench in $(BENCHES); do \
	    signoff sim signoff/crlpf.toml $$bench --corner tt --samples 0 > build/$$bench.tt.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status
	@head -n 2 build/signoff/crlpf.sim.step/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/crlpf.sim.$$bench/spec/table.md; done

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
accuracy: rtl
	python3 benches/accuracy.py
