import os
import re
import shutil
import subprocess

from transistor import MeasurementError, ROOT

SOURCES = [os.path.join(ROOT, "model", "model_tb.sv"), os.path.join(ROOT, "model", "modulator_model.sv"),
           os.path.join(ROOT, "rtl", "sinc3_decimator.sv")]
STEP_SOURCES = [os.path.join(ROOT, "model", "step_tb.sv"), os.path.join(ROOT, "model", "modulator_model.sv")]
TIMEOUT_S = 1200


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not installed")
    return path


def compile_model(folder, sources=SOURCES, name="model_tb.vvp"):
    """Icarus image of the model with the parameters.svh of the folder."""
    if not os.path.isfile(os.path.join(folder, "parameters.svh")):
        raise MeasurementError(f"no parameters.svh in {folder}")
    image = os.path.join(folder, name)
    result = subprocess.run([tool("iverilog"), "-g2012", "-I", folder, "-o", image] + sources,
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


def simulate(image, folder, name, cycles, dc=0.0, amplitude=0.0, frequency=0.0, phase=0.0, noise=False, lfp=False):
    """Bits from the release, the decimator's words (16-bit words with lfp), and the peak integrator swings."""
    bits_path = os.path.join(folder, f"{name}.bits")
    words_path = os.path.join(folder, f"{name}.words")
    for path in (bits_path, words_path):
        if os.path.exists(path):
            os.remove(path)
    command = [tool("vvp"), "-n", image, f"+cycles={cycles}", f"+bits={bits_path}", f"+words={words_path}",
               f"+dc={dc:.9e}", f"+amplitude={amplitude:.9e}", f"+frequency={frequency:.9e}", f"+phase={phase:.9e}"]
    if noise:
        command.append("+noise")
    if lfp:
        command.append("+lfp")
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
    words = read_values(words_path, range(65536 if lfp else 4096), "word")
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


def one_step(folder, rows):
    """The model's update of each recorded cycle, from the recorded states, with its noise off.

    rows[k] holds y1, y2, input and bit of cycle k. Returns, for each cycle but the last, the model's
    next y1 and y2 and its decision on the recorded y2.
    """
    if len(rows) < 2:
        raise MeasurementError(f"{len(rows)} recorded cycles are too few for one-step updates")
    image = compile_model(folder, STEP_SOURCES, "step_tb.vvp")
    states_path = os.path.join(folder, "step_states.txt")
    out_path = os.path.join(folder, "step_next.txt")
    with open(states_path, "w") as handle:
        for index, row in enumerate(rows[:-1]):
            earlier = 0.0 if index == 0 else 2.0 * rows[index - 1]["bit"] - 1.0
            handle.write(f"{row['y1']:.12e} {row['y2']:.12e} {row['input']:.12e} {int(row['bit'])} {earlier:.1f}\n")
    if os.path.exists(out_path):
        os.remove(out_path)
    result = subprocess.run([tool("vvp"), "-n", image, f"+states={states_path}", f"+out={out_path}"],
                            cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0 or f"steps = {len(rows) - 1}" not in result.stdout:
        raise MeasurementError(f"one-step run exited {result.returncode}:\n{result.stdout}{result.stderr}")
    updates = []
    with open(out_path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if len(fields) != 3 or fields[2] not in ("0", "1"):
                    raise ValueError
                updates.append((float(fields[0]), float(fields[1]), int(fields[2])))
            except ValueError:
                raise MeasurementError(f"{out_path}:{number}: '{line.strip()}' is not an update") from None
    if len(updates) != len(rows) - 1:
        raise MeasurementError(f"{len(updates)} updates for {len(rows) - 1} cycles")
    return updates
