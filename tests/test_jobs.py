import pytest

from goarom import jobs

GIB = 2**30


def test_cores_bound_when_memory_is_plenty():
    assert jobs.jobs(2, 22 * GIB) == 2


def test_memory_bounds_when_cores_are_plenty():
    assert jobs.jobs(8, 22 * GIB) == 7


def test_just_under_a_run_of_memory_drops_one():
    assert jobs.jobs(8, 6 * GIB - 1) == 1
    assert jobs.jobs(8, 6 * GIB) == 2


def test_no_room_for_one_run_fails():
    with pytest.raises(ValueError, match="holds no run"):
        jobs.jobs(4, 3 * GIB - 1)


def test_no_cores_fails():
    with pytest.raises(ValueError, match="no cores"):
        jobs.jobs(0, 22 * GIB)


def test_available_memory_is_read_in_bytes(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24000000 kB\nMemAvailable:   12582912 kB\n")
    assert jobs.available_bytes(meminfo) == 12 * GIB


def test_missing_or_garbled_meminfo_fails(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24000000 kB\n")
    with pytest.raises(ValueError, match="no MemAvailable"):
        jobs.available_bytes(meminfo)
    meminfo.write_text("MemAvailable:   12 GB\n")
    with pytest.raises(ValueError, match="garbled"):
        jobs.available_bytes(meminfo)
    with pytest.raises(OSError):
        jobs.available_bytes(tmp_path / "none")
