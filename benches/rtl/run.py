import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

from bunlo import logic  # noqa: E402


def main():
    build = ROOT / "build" / "rtl"
    results = build / "results.xml"
    results.unlink(missing_ok=True)

    # BUILD AND RUN
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "selftest.sv"],
        hdl_toplevel="selftest",
        build_dir=build / "sim_build",
        build_args=["-Wall"],
        always=True,
        clean=True,
        log_file=build / "build.log",
    )
    runner.test(
        test_module="test_selftest",
        hdl_toplevel="selftest",
        test_dir=build,
        build_dir=build / "sim_build",
        results_xml=str(results),
        seed=1,
        log_file=build / "test.log",
    )

    return logic.main(["rtl", str(results)])


if __name__ == "__main__":
    sys.exit(main())
