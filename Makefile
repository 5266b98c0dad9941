# Bectap build and test entry points
PYTHON ?= python3
TEST_TARGETS :=

.PHONY: all test clean
all: tables rtl

include $(sort $(wildcard mk/*.mk))

test: $(TEST_TARGETS)

clean:
	rm -rf build
