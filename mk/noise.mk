# Noise bench post-processing

.PHONY: test-noise

test-noise: | venv
	$(PYTHON) -m pytest -q tests/test_noise_thermal.py

TEST_TARGETS += test-noise
