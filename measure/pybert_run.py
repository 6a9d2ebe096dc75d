import ast
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

# This runs in PyBERT's own environment (build/pybert/venv), so it imports nothing from the project.

NYQUIST = 12.5e9
INIT_MARK = "Tx IBIS-AMI model initialization results:"
GETWAVE_MARK = "Tx IBIS-AMI model GetWave() output parameters:"
AMI_LINES = {"Input parameters:": "ami_in", "Message:": "ami_message"}
READ_BACK = ("bit_rate", "nbits", "nspui", "pattern", "seed", "vod", "rin", "cin", "rn", "pn_mag", "ctle_enable",
             "tx_use_ami", "tx_use_getwave", "renumber", "f_step", "f_max")


def ami_report(console):
    """AMI_Init's inputs and message, and the first GetWave call's outputs, from PyBERT's console log.

    PyBERT logs AMI_Init's outputs as empty, because it decodes a text that pyibis-ami has decoded already,
    so the outputs are taken from its GetWave log line instead (there is none with AMI_Init alone)."""
    found = {}
    at = console.rfind(INIT_MARK)
    if at >= 0:
        for line in console[at + len(INIT_MARK):].splitlines():
            line = line.strip()
            for mark, name in AMI_LINES.items():
                if line.startswith(mark) and name not in found:
                    found[name] = line[len(mark):].strip()
            if len(found) == len(AMI_LINES):
                break
    if "ami_in" in found:
        found["ami_in"] = re.sub(r"\(unit_step [^)]*\)", "(unit_step ...)", found["ami_in"])

    at = console.rfind(GETWAVE_MARK)
    if at >= 0:
        lines = console[at + len(GETWAVE_MARK):].strip().splitlines()
        try:
            calls = ast.literal_eval(lines[0]) if lines else []
            root, values = calls[0]
            found["ami_out"] = f"({root} " + "".join(f"({name} {' '.join(items)})" for name, items in values) + ")"
        except (ValueError, SyntaxError, TypeError, IndexError):
            pass
    found.setdefault("ami_out", "")
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: pybert_run.py SETTINGS.json WAVE.txt", file=sys.stderr)
        return 2
    settings = json.loads(Path(argv[1]).read_text())

    from pybert import __version__
    from pybert.pybert import PyBERT

    bert = PyBERT(run_simulation=False, gui=False)

    # SIMULATION AND CHANNEL
    bert.bit_rate = settings["bit_rate_gbps"]
    bert.nbits = settings["nbits"]
    bert.eye_bits = settings["eye_bits"]
    bert.pattern = settings["pattern"]
    bert.seed = settings["seed"]
    bert.inter_sel = "single"
    bert.renumber = settings["renumber"]
    bert.ch_file = settings["channel"]

    # TX
    # Loading the .ibs sets the .ami and library; IBIS-AMI equalization needs all three valid.
    bert.tx_sel = "ibis"
    bert.tx_ibis_file = settings["ibs"]
    if not (bert.tx_ibis_valid and bert.tx_ami_valid and bert.tx_dll_valid):
        print(f"pybert_run: PyBERT did not load {settings['ibs']} with its .ami and library "
              f"(ibis {bert.tx_ibis_valid}, ami {bert.tx_ami_valid}, library {bert.tx_dll_valid})", file=sys.stderr)
        print(bert.console_log, file=sys.stderr)
        return 1
    bert.tx_eq_sel = "IBIS-AMI"
    bert.tx_use_getwave = settings["getwave"]
    for name, value in settings["ami"].items():
        bert._tx_cfg.set_param_val(["Model_Specific", name], value)
    if settings.get("ami_corner"):
        bert._tx_cfg.sim_corner = settings["ami_corner"]
    bert.vod = settings["vod"]

    # RX, NO CTLE AND NO DFE
    bert.rx_sel = "native"
    bert.rin = settings["rin"]
    bert.cin = settings["cin_pf"]
    bert.ctle_enable = False
    for tuner in bert.dfe_tap_tuners:
        tuner.enabled = False
    bert.rn = settings["rn"]
    bert.pn_mag = settings["pn_mag"]

    for name, value in settings.get("extra", {}).items():
        if not hasattr(bert, name):
            print(f"pybert_run: PyBERT has no setting {name}", file=sys.stderr)
            return 1
        setattr(bert, name, value)

    start = time.process_time()
    bert.simulate(initial_run=True, update_plots=False)
    cpu = time.process_time() - start
    status = bert.status
    if "config" in settings:
        bert.save_configuration(Path(settings["config"]))

    # CHANNEL AS PYBERT READ IT
    raw = np.abs(np.asarray(bert.chnl_H_raw))
    loss = -20 * np.log10(np.interp(NYQUIST, np.asarray(bert.f), raw))

    header = {"pybert_version": __version__, "status": status, "simulate_cpu_s": f"{cpu:.3f}",
              "ui_s": f"{bert.ui:.9g}", "rs_ohm": f"{bert.Rs:.6g}", "cs_f": f"{bert.Cs:.9g}",
              "ibis_c_comp_f": f"{bert._tx_ibis.model.ccomp[0]:.9g}",
              "channel_loss_db": f"{loss:.4f}", "ami_corner": bert._tx_cfg.sim_corner}
    header.update({name: str(getattr(bert, name)) for name in READ_BACK})
    header.update(ami_report(bert.console_log))
    header["bits"] = "".join(str(int(bit)) for bit in bert.bits)

    time_s = np.asarray(bert.t)
    far = np.asarray(bert.rx_in)[:len(time_s)]
    lines = [f"# {name} = {value}" for name, value in header.items()]
    lines.append("time_s rx_in_v")
    lines += [f"{moment:.6e} {value:.9e}" for moment, value in zip(time_s, far)]
    Path(argv[2]).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
