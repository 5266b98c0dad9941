# Measurement scripts of the benches
.PHONY: test-benches
TEST_TARGETS += test-benches

test-benches: | venv
	$(PYTHON) -m pytest -q tests/test_settle.py tests/test_buffer_measures.py
