"""Deck pieces shared by the channel's command benches."""

from pathlib import Path

CLOCK = 10e-9
ROW = 10e-6
HOLD_CLOCK = 150
SUPPLY_RISE = 1e-6
RESET_RELEASE = 1.5e-6

# Bench references of the array
IREF = 400e-9
IBIAS = 250e-9
IBIAS_CMP = 1e-6
VRST = 0.18

# Photodiode: the kit's diode, 6 x 6 um in a 10 um pixel (instance units are um)
PD_AREA = 36
PD_PERIM = 24

# Column line of 30 rows beyond the six pixels of the bench (wire and junctions, estimate)
COLUMN_LOAD = 100e-15

# Largest time step of the channel transients. ngspice otherwise steps at the 1 ns print interval
# through the powered-down part of every row; 10 ns moved the steering bench's charge by 0.0003 LSB.
MAX_STEP = 10e-9

LOGIC_OUTPUTS = ["sh", "cmp_en", "src_en", "col_en", "up", "dn", "int_rst"]
CODE_BITS = [f"c{bit}" for bit in range(7, -1, -1)]


def supplies():
    """Supplies that ramp up from zero, as at power-up."""
    rise = f"{SUPPLY_RISE:g}"
    return (f"Vdda vdda 0 pwl(0 0 {rise} {{vdd}})\n"
            f"Vddpix vddpix 0 pwl(0 0 {rise} {{vdd}})\n"
            f"Vddd vddd 0 pwl(0 0 {rise} {{vddd}})\n")


def references(bias_nodes=("ibias",), reset_level=VRST):
    """The array's references: bias currents and the integrator's reset level.

    IREF, IBIAS and the comparator's bias are drawn from VDDA and count in the channel's power.
    """
    rise = f"{SUPPLY_RISE:g}"
    lines = [f"Iref vdda iref pwl(0 0 {rise} {IREF:g})"]
    lines += [f"I{node} vdda {node} pwl(0 0 {rise} {IBIAS:g})" for node in bias_nodes]
    lines += [f"Icmp vdda ibias_cmp pwl(0 0 {rise} {IBIAS_CMP:g})"]
    lines += [f"Vrst reset_source 0 {reset_level:.6f}",
              "Rrst reset_source vrst 1k"]
    return "\n".join(lines) + "\n"


def channel_instance():
    return ("Xchannel col vsh vint comp_out iref ibias ibias_cmp vrst "
            + " ".join(f"{name}_l" for name in LOGIC_OUTPUTS)
            + " vdda vddd 0 channel\n"
            f"Ccolumn col 0 {COLUMN_LOAD:g}\n")


def transient(stop):
    """The transient command of a channel run."""
    return f"tran 1n {stop:.9e} 0 {MAX_STEP:g}"


def clock():
    """The 100 MHz clock, generated on the digital side so that its edges force no analog steps."""
    return ("Vclock_control clock_control 0 0\n"
            "Aclock clock_control clk clock\n"
            ".model clock d_osc cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0"
            " rise_delay=10p fall_delay=10p\n")


def first_edge():
    """Time of the first rising clock edge of the d_osc above."""
    return 0.5 * CLOCK


def logic_bridges():
    """Bridges between the logic's digital nets and the channel's logic-level nets."""
    digital = " ".join(LOGIC_OUTPUTS)
    analog = " ".join(f"{name}_l" for name in LOGIC_OUTPUTS)
    return (f"Alogic_out [{digital}] [{analog}] to_analog\n"
            ".model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p\n"
            "Acomp_in [comp_out] [comp] to_digital\n"
            ".model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p\n")


def control(root):
    """The conversion control, run by Verilator inside the transient."""
    library = Path(root) / "build" / "cosim" / "ramp_ctrl_cosim.so"
    if not library.exists():
        raise FileNotFoundError(f"{library} is missing: run make first")
    return ("Astimulus [rst_n row_start frame_start] stimulus\n"
            ".model stimulus d_source input_file=\"stimulus.txt\"\n"
            "Acontrol [clk rst_n row_start frame_start comp] "
            f"[{' '.join(LOGIC_OUTPUTS)} {' '.join(CODE_BITS)} valid] control\n"
            f".model control d_cosim simulation=\"{library}\" delay=300p\n")


def digital_source(events, names):
    """A d_source file from (time, {name: 0 or 1}) events; events at one time are merged."""
    merged = {}
    for time, changes in events:
        merged.setdefault(round(time, 15), {}).update(changes)
    state = {name: 0 for name in names}
    lines = ["* time " + " ".join(names)]
    for time in sorted(merged):
        state.update(merged[time])
        lines.append(f"{time:.12e} " + " ".join(f"{state[name]}s" for name in names))
    return "\n".join(lines) + "\n"


def pixel(index, reset_start, reset_stop, select_start, select_stop, photocurrent):
    """One pixel of the bench's column with its photodiode and row drivers.

    The photocurrent flows from the reset until the pixel is selected. The bench integrates for a few
    microseconds instead of a frame, so a photocurrent left on during the read would slew the column
    far faster than a real pixel does.
    """
    light = pulse(reset_start, select_start, level=f"{photocurrent:.6e}")
    return (f"Xpixel{index} vddpix pd{index} rst{index} rs{index} col 0 pixel3t\n"
            f"Xdiode{index} 0 pd{index} sky130_fd_pr__diode_pw2nd_05v5 area={PD_AREA:g} perim={PD_PERIM:g}\n"
            f"Iphoto{index} pd{index} 0 {light}\n"
            f"Vrst{index} rst_drive{index} 0 {pulse(reset_start, reset_stop)}\n"
            f"Rrst{index} rst_drive{index} rst{index} 1k\n"
            f"Vrs{index} rs_drive{index} 0 {pulse(select_start, select_stop)}\n"
            f"Rrs{index} rs_drive{index} rs{index} 1k\n")


def pulse(start, stop, edge=1e-9, level="{vdd}"):
    """A PWL pulse from 0 to a level with real edges."""
    points = [(0, "0"), (start, "0"), (start + edge, level), (stop, level), (stop + edge, "0")]
    return "pwl(" + " ".join(f"{time:.9e} {value}" for time, value in points) + ")"
