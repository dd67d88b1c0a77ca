"""Test session settings."""


def pytest_configure(config):
    # Print each test's name as it runs, even under -q
    if config.option.verbose < 1:
        config.option.verbose = 1
