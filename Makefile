KIT    ?= asap7
CORNER ?= tt
VDD    ?= 0.70
JOBS   ?= $(shell nproc)
OUT    ?= build
CELLS  ?= INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R \
          DFFLQNx1_ASAP7_75t_R ICGx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DFFASRHQNx1_ASAP7_75t_R

# Cells whose constraint arcs are measured: all, none, a list of cells, or
# sample, DFFHQNx2 and DHLx1, the two that CI measures within its time limit
CONSTRAIN ?= all
SAMPLE_CONSTRAIN := DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R
CONSTRAINED = $(if $(filter sample,$(CONSTRAIN)),$(SAMPLE_CONSTRAIN),$(CONSTRAIN))

LIBRARY ?= epsid_$(CORNER)_$(subst .,p,$(VDD))v
LIB     ?= $(OUT)/lib/$(CORNER)_$(subst .,p,$(VDD))v/$(LIBRARY).lib

# The second supply of CI: five cells at TT 0.40 V, NLDM only, judged by
# signoff/epsid-0p40v.toml
LOW_VDD     := 0.40
LOW_CELLS   := INVx1_ASAP7_75t_R BUFx2_ASAP7_75t_R NAND2xp33_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R
LOW_LIBRARY := epsid_tt_$(subst .,p,$(LOW_VDD))v
LOW_LIB     := $(OUT)/lib/tt_$(subst .,p,$(LOW_VDD))v/$(LOW_LIBRARY).lib

# GNU parallel reads its options from PARALLEL; this keeps the citation
# notice from waiting on a terminal without writing to HOME.
PARALLEL ?= --will-cite
export PARALLEL

PYTHON        ?= python3
CHARLIB_VENV  ?= $(OUT)/charlib-venv
CHARLIB_JOBS  ?= $(JOBS)

.PHONY: setup charlib-env charlib lib lib_0p40v unit sta yosys signoff signoff_0p40v test bottom release clean

# Debian packages the flow runs; the rest comes with the machine image
setup:
	@command -v parallel >/dev/null && \
	    echo 'package require json; package require sha256; exit [expr {!$$::sha2::accel(critcl)}]' | tclsh >/dev/null 2>&1 || { \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive \
	    apt-get install -y -q --no-install-recommends parallel tcllib tcllib-critcl; }
	@for tool in ngspice sta yosys signoff setpriv flock sha256sum; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; done

# CharLib and PySpice are the registry's releases. The stamp is written last, so
# an interrupted install is done again. HOME and pip's cache stay in the build.
charlib-env:
	@test -f $(CHARLIB_VENV)/installed || { \
	    rm -rf $(CHARLIB_VENV) && mkdir -p $(OUT)/charlib/home && \
	    export HOME=$(abspath $(OUT))/charlib/home PIP_CACHE_DIR=$(abspath $(OUT))/pip-cache \
	        PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_INPUT=1 && \
	    $(PYTHON) -m venv $(CHARLIB_VENV) && \
	    $(CHARLIB_VENV)/bin/pip install -q charlib==1.0.0 PySpice==1.5 && \
	    $(CHARLIB_VENV)/bin/python -c 'import charlib.characterizer.run, PySpice' && \
	    touch $(CHARLIB_VENV)/installed; }

# CharLib on the nine cells, its output written as fixtures under
# tests/fixtures/charlib, then the arc-set comparison that CI runs on them
charlib: charlib-env
	tclsh tests/charlib/run.tcl --jobs $(CHARLIB_JOBS) --out $(OUT)/charlib --venv $(CHARLIB_VENV)
	tclsh tests/all.tcl charlib.test

# Status 3 means that some cells were left out and listed in misses.txt beside
# the library; the library of the others is written and judged.
lib: setup
	@status=0; bin/epsid characterise --kit $(KIT) --corner $(CORNER) --vdd $(VDD) \
	    --cells "$(CELLS)" --constrain "$(CONSTRAINED)" --jobs $(JOBS) --out $(OUT) || status=$$?; \
	if [ $$status -eq 3 ]; then echo "lib: cells left out, listed in $(dir $(LIB))misses.txt"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi

lib_0p40v: setup
	@status=0; bin/epsid characterise --kit $(KIT) --corner tt --vdd $(LOW_VDD) \
	    --cells "$(LOW_CELLS)" --constrain none --jobs $(JOBS) --out $(OUT) || status=$$?; \
	if [ $$status -eq 3 ]; then echo "lib_0p40v: cells left out, listed in $(dir $(LOW_LIB))misses.txt"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi

unit:
	tclsh tests/all.tcl

sta:
	tclsh tests/flow/check_sta.tcl $(LIB) $(LIBRARY) "$(CELLS)"
	tclsh tests/flow/check_sta.tcl $(LOW_LIB) $(LOW_LIBRARY) "$(LOW_CELLS)"

# ABC hangs under a long TMPDIR when TERM is unset or dumb, as it is in CI.
yosys:
	@mkdir -p $(OUT)/flow
	TMPDIR=/tmp EPSID_LIB=$(LIB) timeout 600 \
	    yosys -q -l $(OUT)/flow/map.log -c tests/flow/map.tcl
	TMPDIR=/tmp EPSID_LIB=$(LOW_LIB) timeout 600 \
	    yosys -q -l $(OUT)/flow/map_0p40v.log -c tests/flow/map.tcl

signoff:
	signoff run signoff/epsid.toml

signoff_0p40v:
	signoff run signoff/epsid-0p40v.toml

test: setup
	rm -rf $(OUT)/cache
	CONSTRAIN=sample tclsh tests/ci.tcl lib lib_0p40v unit sta yosys signoff signoff_0p40v

# The bottom of the supply list, outside CI: INVx1, DFFHQNx2 and DHLx1 at TT
# 0.20 V into build/bottom, NLDM only, judged by signoff/epsid-0p20v.toml. A
# cell that signoff/pending lists as left out of tt_0p20v is not written.
BOTTOM_CELLS := INVx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R
bottom: setup
	@status=0; bin/epsid characterise --kit $(KIT) --corner tt --vdd 0.20 \
	    --cells "$(BOTTOM_CELLS)" --constrain none --jobs $(JOBS) --out build/bottom || status=$$?; \
	if [ $$status -eq 3 ]; then echo "bottom: cells left out, listed in build/bottom/lib/tt_0p20v/misses.txt"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi
	signoff run signoff/epsid-0p20v.toml

# Every cell with every constraint arc into build/release, judged by
# signoff/epsid-release.toml; outside CI, since its constraint stage alone takes
# hours of core time (doc/results.md)
release:
	$(MAKE) lib OUT=build/release CONSTRAIN=all
	signoff run signoff/epsid-release.toml

clean:
	rm -rf $(OUT)
