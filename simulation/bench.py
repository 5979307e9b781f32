from dataclasses import dataclass
from pathlib import Path

HIT_LOAD_F = 7e-15  # clock pins of the four flip-flops that d_cosim replaces
BRIDGE_DELAY = "10p"  # XSPICE bridges default to 1 ns

# SIGNOFF_SEED is absent on a nominal run without mismatch
REQUIRED = ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_IBIAS",
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]


class BenchError(Exception):
    pass


@dataclass
class Setting:
    corner: str
    temp_c: float
    vdd_v: float
    vref_v: float
    ibias_a: float
    header: Path
    netlist: Path
    directory: Path
    seed: str = "none"


def setting_from_environment(environment):
    missing = [name for name in REQUIRED if not environment.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    try:
        setting = Setting(
            corner=environment["SIGNOFF_CORNER"],
            temp_c=float(environment["SIGNOFF_TEMP"]),
            vdd_v=float(environment["SIGNOFF_VDD"]),
            vref_v=float(environment["SIGNOFF_VREF"]),
            ibias_a=float(environment["SIGNOFF_IBIAS"]),
            header=Path(environment["SIGNOFF_HEADER"]),
            netlist=Path(environment["SIGNOFF_NETLIST"]),
            directory=Path(environment["SIGNOFF_DIR"]),
            seed=environment.get("SIGNOFF_SEED", "none"),
        )
    except ValueError as error:
        raise BenchError(f"unreadable corner value: {error}") from error
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    return setting


def counter_lines(model):
    """The counter subcircuit as its RTL run by Verilator through d_cosim."""
    return [
        ".subckt counter hit_n inhibit rst_n count3 count2 count1 count0 vdd vss",
        f"chit_load hit_n vss {HIT_LOAD_F:g}",
        "ainputs [hit_n inhibit rst_n] [hit_d inhibit_d rst_d] counter_inputs",
        f".model counter_inputs adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}",
        "acore [hit_d inhibit_d rst_d] [count3_d count2_d count1_d count0_d] counter_core",
        f'.model counter_core d_cosim simulation="{Path(model).resolve()}"',
        "aoutputs [count3_d count2_d count1_d count0_d] [count3 count2 count1 count0] counter_outputs",
        ".model counter_outputs dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n",
        ".ends",
    ]
