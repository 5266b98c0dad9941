# Measurement scripts of the benches, on known answers
.PHONY: test-benches
TEST_TARGETS += test-benches

test-benches: | venv
	$(PYTHON) -m pytest -q tests/test_settle.py tests/test_buffer_measures.py tests/test_model.py tests/test_bench_times.py
	sh tests/mux_benches.sh
	sh tests/lshift_bench.sh
