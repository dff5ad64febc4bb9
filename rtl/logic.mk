# Logic targets

LOGIC_RTL := rtl/hw_sync.sv rtl/hw_manchester.sv rtl/hw_correlator.sv rtl/hw_logic.sv
LOGIC_WRAPPER := rtl/hw_logic_cosim.sv
LOGIC_BUILD := build/logic
COSIM_BUILD := build/cosim
COSIM_LIB := $(COSIM_BUILD)/hw_logic_cosim.so
LOGIC_TB := tests/logic/tb_manchester.sv
LOGIC_MISSES := tests/logic/misses.txt
CORRELATOR_TB := tests/logic/tb_correlator.sv
CORRELATOR_MISSES := tests/logic/correlator_misses.txt
LOGIC_FAULTS := tests/faults/decoder_split.patch tests/faults/decoder_gap_sync.patch \
    tests/faults/correlator_count15.patch
LOGIC_CHECK := python3 tests/logic/check_results.py

.PHONY: cosim test-logic test-logic-tb test-logic-correlator test-logic-reset test-logic-smoke \
    test-logic-fault

cosim: $(COSIM_LIB)

# Build the d_cosim library
# vlnggen names its output after the first .v file that it is given and
# returns 0 even when Verilator fails. The wrapper is therefore linked in
# under a .v name and parsed with -sv, and the library is checked afterwards.
$(COSIM_LIB): $(LOGIC_RTL) $(LOGIC_WRAPPER)
	@echo "cosim: building $@ with vlnggen"
	@rm -rf $(COSIM_BUILD)
	@mkdir -p $(COSIM_BUILD)
	@ln -s ../../$(LOGIC_WRAPPER) $(COSIM_BUILD)/hw_logic_cosim.v
	@cd $(COSIM_BUILD) && ngspice vlnggen -- -sv --top-module hw_logic_cosim \
	    $(addprefix ../../,$(LOGIC_RTL)) hw_logic_cosim.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_BUILD)/vlnggen.log; echo "cosim: vlnggen made no $@"; exit 1; }
	@echo "cosim: done"

test-logic: test-logic-smoke test-logic-tb test-logic-correlator test-logic-reset

# Run the decoder testbench
# Failures listed in the misses file are reported but do not fail the target.
test-logic-tb:
	@echo "test-logic: compiling tb_manchester"
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -Wall -s tb_manchester -o $(LOGIC_BUILD)/tb_manchester.vvp $(LOGIC_RTL) $(LOGIC_TB)
	@echo "test-logic: running tb_manchester"
	@{ vvp -n $(LOGIC_BUILD)/tb_manchester.vvp; echo $$? > $(LOGIC_BUILD)/tb_manchester.status; } \
	    | tee $(LOGIC_BUILD)/tb_manchester.log
	@$(LOGIC_CHECK) $(LOGIC_BUILD)/tb_manchester.log $(LOGIC_BUILD)/tb_manchester.status \
	    $(LOGIC_MISSES) || { echo "test-logic: tb_manchester FAILED"; exit 1; }
	@echo "test-logic: tb_manchester passed, no unlisted failure"

# Run the correlator testbench
# Failures listed in its misses file are reported but do not fail the target.
test-logic-correlator:
	@echo "test-logic: compiling tb_correlator"
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -Wall -s tb_correlator -o $(LOGIC_BUILD)/tb_correlator.vvp $(LOGIC_RTL) \
	    $(CORRELATOR_TB)
	@echo "test-logic: running tb_correlator"
	@{ vvp -n $(LOGIC_BUILD)/tb_correlator.vvp; echo $$? > $(LOGIC_BUILD)/tb_correlator.status; } \
	    | tee $(LOGIC_BUILD)/tb_correlator.log
	@$(LOGIC_CHECK) $(LOGIC_BUILD)/tb_correlator.log $(LOGIC_BUILD)/tb_correlator.status \
	    $(CORRELATOR_MISSES) --name tb_correlator || { echo "test-logic: tb_correlator FAILED"; exit 1; }
	@echo "test-logic: tb_correlator passed, no unlisted failure"

# Run the reset test, as the logic_reset bench does
test-logic-reset:
	@SIGNOFF_DIR=$(LOGIC_BUILD)/reset benches/logic_reset.sh
	@grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/reset/tb_reset.log \
	    || { echo "test-logic: logic_reset FAILED"; exit 1; }
	@echo "test-logic: logic_reset passed"

# Run the cosimulation smoke deck
test-logic-smoke: $(COSIM_LIB)
	@echo "test-logic: running cosim_smoke"
	@mkdir -p $(LOGIC_BUILD)
	@{ ngspice -b tests/logic/cosim_smoke.spice; echo $$? > $(LOGIC_BUILD)/cosim_smoke.status; } \
	    > $(LOGIC_BUILD)/cosim_smoke.log 2>&1
	@grep -E '^(bits_received|recovered_word|bits_ok|t_wake_us|wake_ok) = ' $(LOGIC_BUILD)/cosim_smoke.log || true
	@test "$$(cat $(LOGIC_BUILD)/cosim_smoke.status)" = 0 \
	    && grep -qx 'bits_ok = 16' $(LOGIC_BUILD)/cosim_smoke.log \
	    && grep -qx 'wake_ok = 1' $(LOGIC_BUILD)/cosim_smoke.log \
	    || { echo "test-logic: cosim_smoke FAILED, see $(LOGIC_BUILD)/cosim_smoke.log"; exit 1; }
	@echo "test-logic: cosim_smoke passed"

# Check that every planted logic fault is caught
# Both testbenches must pass unpatched apart from their listed misses. Each
# patched copy runs both, and at least one must fail a case that is not
# listed. A run that breaks off (exit 2 from the check) stops the target,
# because it is not a catch.
test-logic-fault:
	@rm -rf $(LOGIC_BUILD)/fault
	@mkdir -p $(LOGIC_BUILD)/fault
	@echo "test-logic-fault: running the unpatched testbenches"
	@for bench in manchester correlator; do \
	    case $$bench in manchester) tb=$(LOGIC_TB); misses=$(LOGIC_MISSES);; \
	        *) tb=$(CORRELATOR_TB); misses=$(CORRELATOR_MISSES);; esac; \
	    iverilog -g2012 -s tb_$$bench -o $(LOGIC_BUILD)/fault/clean_$$bench.vvp $(LOGIC_RTL) $$tb \
	        || { echo "test-logic-fault: tb_$$bench could not be built"; exit 1; }; \
	    { vvp -n $(LOGIC_BUILD)/fault/clean_$$bench.vvp > $(LOGIC_BUILD)/fault/clean_$$bench.log 2>&1; \
	        echo $$? > $(LOGIC_BUILD)/fault/clean_$$bench.status; }; \
	    $(LOGIC_CHECK) $(LOGIC_BUILD)/fault/clean_$$bench.log $(LOGIC_BUILD)/fault/clean_$$bench.status \
	        $$misses --name unpatched_tb_$$bench \
	        || { echo "test-logic-fault: unpatched tb_$$bench FAILED"; exit 1; }; \
	done
	@for fault in $(LOGIC_FAULTS); do \
	    name=$$(basename $$fault .patch); copy=$(LOGIC_BUILD)/fault/$$name; \
	    echo "test-logic-fault: applying $$fault to a copy"; \
	    mkdir -p $$copy && cp -r rtl tests $$copy/ \
	        && (cd $$copy && patch -p1 --quiet < $$fault) \
	        || { echo "test-logic-fault: $$name could not be applied"; exit 1; }; \
	    caught=""; \
	    for bench in manchester correlator; do \
	        case $$bench in manchester) tb=$(LOGIC_TB); misses=$(LOGIC_MISSES);; \
	            *) tb=$(CORRELATOR_TB); misses=$(CORRELATOR_MISSES);; esac; \
	        (cd $$copy && iverilog -g2012 -s tb_$$bench -o $$bench.vvp $(LOGIC_RTL) $$tb) \
	            || { echo "test-logic-fault: $$name could not be built with tb_$$bench"; exit 1; }; \
	        echo "test-logic-fault: running tb_$$bench with $$name"; \
	        { vvp -n $$copy/$$bench.vvp > $$copy/$$bench.log 2>&1; echo $$? > $$copy/$$bench.status; }; \
	        $(LOGIC_CHECK) $$copy/$$bench.log $$copy/$$bench.status $$misses --name $$name; \
	        status=$$?; \
	        test $$status = 2 && { echo "test-logic-fault: $$name broke off tb_$$bench"; exit 1; }; \
	        test $$status = 1 && caught="$$caught tb_$$bench"; \
	    done; \
	    test -n "$$caught" || { echo "test-logic-fault: $$name NOT caught"; exit 1; }; \
	    echo "test-logic-fault: $$name caught by$$caught"; \
	done
