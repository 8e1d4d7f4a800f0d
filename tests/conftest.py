import pytest

FIGURES = []


@pytest.fixture
def figures():
    """Lines that the run prints after its summary, such as the logic's size and slack."""
    return FIGURES


def pytest_terminal_summary(terminalreporter):
    if FIGURES:
        terminalreporter.section("figures")
        for line in FIGURES:
            terminalreporter.write_line(line)
