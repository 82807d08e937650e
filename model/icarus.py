import os
import re
import shutil
import subprocess

from transistor import MeasurementError, ROOT

SOURCES = [os.path.join(ROOT, "model", "model_tb.sv"), os.path.join(ROOT, "model", "modulator_model.sv"),
           os.path.join(ROOT, "rtl", "sinc3_decimator.sv")]
TIMEOUT_S = 1200


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not installed")
    return path


def compile_model(folder):
    """Icarus image of the model with the parameters.svh of the folder."""
    if not os.path.isfile(os.path.join(folder, "parameters.svh")):
        raise MeasurementError(f"no parameters.svh in {folder}")
    image = os.path.join(folder, "model_tb.vvp")
    result = subprocess.run([tool("iverilog"), "-g2012", "-I", folder, "-o", image] + SOURCES,
                            cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return image


def read_values(path, allowed, name):
    if not os.path.isfile(path):
        raise MeasurementError(f"no {name} file {path}")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not re.fullmatch(r"\d+", text) or int(text) not in allowed:
                raise MeasurementError(f"{path}:{number}: '{text}' is not a {name}")
            values.append(int(text))
    return values


def simulate(image, folder, name, cycles, dc=0.0, amplitude=0.0, frequency=0.0, phase=0.0, noise=False):
    """Bits from the release, the decimator's words, and the peak integrator swings."""
    bits_path = os.path.join(folder, f"{name}.bits")
    words_path = os.path.join(folder, f"{name}.words")
    for path in (bits_path, words_path):
        if os.path.exists(path):
            os.remove(path)
    command = [tool("vvp"), "-n", image, f"+cycles={cycles}", f"+bits={bits_path}", f"+words={words_path}",
               f"+dc={dc:.9e}", f"+amplitude={amplitude:.9e}", f"+frequency={frequency:.9e}", f"+phase={phase:.9e}"]
    if noise:
        command.append("+noise")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"model run {name} did not finish in {TIMEOUT_S} s")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"model run {name} exited {result.returncode}:\n{result.stdout}{result.stderr}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    if int(figures.get("cycles", -1)) != cycles:
        raise MeasurementError(f"model run {name} ended before {cycles} cycles")
    bits = read_values(bits_path, (0, 1), "bit")
    words = read_values(words_path, range(4096), "word")
    if len(bits) != cycles:
        raise MeasurementError(f"model run {name}: {len(bits)} bits for {cycles} cycles")
    return bits, words, float(figures["swing1"]), float(figures["swing2"])


def prepare(folder, start=None):
    """Parameters from the runs of the modulator as wired, printed and written for the model, and its image."""
    import parameters
    values = parameters.extract(folder, start)
    parameters.print_figures(values)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    parameters.write_header(values, os.path.join(folder, "parameters.svh"),
                            f"the modulator as wired at {corner}, mismatch seed {seed}")
    return values, compile_model(folder)
