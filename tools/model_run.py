"""Compile and run the real-number model."""

import math
import subprocess
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from measure import MeasurementError, progress

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/model_tb.sv", "model/aitsinc_model.sv", "rtl/sequencer.sv"]


@dataclass
class ModelParameters:
    """Parameters of aitsinc_model, in SI units."""
    GM: float = 0.7e-3
    F_HIGHPASS: float = 0.0
    R_OUT: float = 0.0
    C_BANK: float = 2e-12
    C_NODE: float = 0.0
    C_REFRESH: float = 0.0
    C_BUS: float = 0.0
    C_ADC: float = 1e-12
    C_COUPLE_BANK: float = 0.0
    C_COUPLE_BUS: float = 0.0
    R_SWITCH: float = 0.0
    RESET_RESIDUE: float = 0.0
    CLEAR_RESIDUE: float = 0.0
    T_SWITCH: float = 0.0
    OVERLAP: float = 0.0
    OVERLAP_AB: float = 0.0
    OVERLAP_BA: float = 0.0
    EVEN_END: float = 0.0

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not math.isfinite(value):
                raise MeasurementError(f"model parameter {field.name} is not a finite number ({value})")
        if not (self.GM > 0 and self.C_BANK > 0 and self.C_ADC > 0):
            raise MeasurementError("GM, C_BANK and C_ADC must be positive")
        overlaps = ("OVERLAP", "OVERLAP_AB", "OVERLAP_BA", "EVEN_END")
        signed = overlaps + ("C_COUPLE_BANK", "C_COUPLE_BUS")
        negative = [field.name for field in fields(self) if field.name not in signed and getattr(self, field.name) < 0]
        if negative:
            raise MeasurementError(f"model parameters below zero: {', '.join(negative)}")
        early = [name for name in overlaps if self.T_SWITCH + getattr(self, name) < 0]
        if early:
            raise MeasurementError(f"{', '.join(early)} would open a switch before its clock edge; raise T_SWITCH")

    def table(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


class Model:
    """One compiled model, run as often as wanted."""

    def __init__(self, parameters, folder):
        parameters.check()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.image = self.folder / "model.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-o", str(self.image)]
        command += [f"-Pmodel_tb.{name}={value:.12g}" for name, value in parameters.table().items()]
        command += [str(ROOT / source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
        self.runs = 0

    def samples(self, amplitude=0.0, frequency=1e6, phase=0.0, dc=0.0, start=240e-9, stop=2e-6):
        """Sample times and values of one run, as the ADC takes them."""
        self.runs += 1
        record = self.folder / f"run{self.runs}.dat"
        command = ["vvp", "-n", str(self.image), f"+amp={amplitude:.12g}", f"+freq={frequency:.12g}",
                   f"+phase={phase:.12g}", f"+dc={dc:.12g}", f"+start={start:.12g}", f"+stop={stop:.12g}",
                   f"+record={record}"]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or "$finish called" not in result.stdout:
            raise MeasurementError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
        try:
            table = np.loadtxt(record, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{record.name}: {error}") from None
        if table.shape[0] < 1 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
            raise MeasurementError(f"{record.name} holds no finite samples")
        return table[:, 0], table[:, 1]


def after(times, values, start):
    """Samples from start on."""
    keep = times >= start
    if np.count_nonzero(keep) < 4:
        raise MeasurementError(f"{np.count_nonzero(keep)} model samples after {start:g} s are too few")
    progress(f"{np.count_nonzero(keep)} model samples from {times[keep][0] * 1e9:.2f} ns")
    return times[keep], values[keep]
