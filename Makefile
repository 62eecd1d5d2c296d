PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := step startup reject noise

.PHONY: all rtl table test pytest logic signoff $(addprefix bench-,$(BENCHES))

all: table

rtl:
	$(MAKE) -C rtl

bench-%: rtl
	@mkdir -p build
	signoff sim signoff/crlpf.toml $* --corner tt > build/$*.tt.log 2>&1 || (cat build/$*.tt.log; exit 1)

table: $(addprefix bench-,$(BENCHES))
	@for bench in $(BENCHES); do grep -v '^row ' build/$$bench.tt.log | grep -v '^Not a sign-off'; done
	@cat build/signoff/crlpf.sim.step/spec/table.md

pytest:
	$(PYTHON) -m pytest -q tests

logic: rtl
	sh tests/logic/run.sh

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff
