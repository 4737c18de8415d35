"""Deliberate test bugs: each entry is a slip in the model, trim or bench code that pytest must catch.

python3 tests/mutations.py RECORD COMMIT (make mutations) applies each one to a copy of the project in build/mutations,
runs pytest there and writes one line per mutation to RECORD. A mutation that pytest misses, or whose text is no
longer found exactly once, fails the run.
"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# name: (file, text, deliberately wrong text)
MUTATIONS = {
    "copy delay dropped from the response": (
        "eista/model.py", "return self.copy_gain * (1 - s * self.copy_delay_s)", "return self.copy_gain"),
    "x2 noise transfer through C2": (
        "eista/model.py", '"x2": (1 + s * self.c1_f * z1) / d * to_out', '"x2": (1 + s * self.c2_f * z1) / d * to_out'),
    "nodes of C1 and C2 swapped": (
        "eista/model_bench.py", 'return model.Filter(node["a"], node["b"] + blocks.buffer_input_f,',
        'return model.Filter(node["b"] + blocks.buffer_input_f, node["a"],'),
    "buffer input dropped from C2": (
        "eista/model_bench.py", 'node["b"] + blocks.buffer_input_f, conveyor1', 'node["b"], conveyor1'),
    "sign of the noise correlation": ("eista/model_bench.py", "beta = cross / x2", "beta = -cross / x2"),
    "noise correlation dropped": ("eista/model_bench.py", '{("x2", "z2"): blocks.beta}', "None"),
    "trimmed at code 64": (
        "eista/trim_bench.py", 'at_code(code, "f0_trimmed_hz")', 'at_code(trim.NOMINAL_CODE, "f0_trimmed_hz")'),
    "FIT_TO_PHASE inverted": (
        "eista/trim.py", "choose_code(fit.f0_hz / fit_to_phase", "choose_code(fit.f0_hz * fit_to_phase"),
    "ALPHA 0.5": ("eista/constants.py", "ALPHA = ", "ALPHA = 0.5  # "),
    "node-a wiring dropped": (
        "eista/model_bench.py", "node[name] += capacitors.wiring_f[name]",
        'node[name] += capacitors.wiring_f[name] if name == "b" else 0'),
    "divider noise dropped": (
        "eista/model_bench.py", 'np.hypot(blocks.densities["vcm"], model.resistor_density(SOURCE_OHM, temp_c))',
        "model.resistor_density(SOURCE_OHM, temp_c)"),
}


def run(name, path, text, wrong, work):
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(ROOT, work, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    # the layout tests read the drawn leaves
    (work / "build").symlink_to(ROOT / "build")
    source = (work / path).read_text()
    if source.count(text) != 1:
        return f"{name}: failed, its text is found {source.count(text)} times in {path}"
    (work / path).write_text(source.replace(text, wrong))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "tests"], cwd=work,
                          capture_output=True, text=True)
    failed = [line for line in done.stdout.splitlines() if line.startswith(("FAILED", "ERROR"))]
    if done.returncode == 1 and failed:
        return f"{name}: caught by {failed[0].split()[1]}"
    if done.returncode == 0:
        return f"{name}: missed, every test passed"
    return f"{name}: failed, pytest exited {done.returncode}"


def main(record, commit):
    lines = [run(name, *entry, ROOT / "build" / "mutations") for name, entry in MUTATIONS.items()]
    Path(record).write_text(f"# written by make mutations at commit {commit}: each deliberate slip of tests/mutations.py applied to a copy, "
                            "and the first test that failed on it\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(": caught by " in line for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
