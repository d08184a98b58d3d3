#!/usr/bin/env python3
"""Types out the macro top, macro/vhr_sram16x16.sp: sixteen columns around the array and the row decoder."""

from pathlib import Path

WORDS = 16
BITS = 16

# estimated until the periphery is drawn: control lines run the width of 16 columns, at the drawn tile's
# column pitch (21.45 um over four columns)
COLUMN_PITCH_UM = 5.36
TILE_HEIGHT_UM = 22.24
CTRL_WIRE_UM = 30
WIRE_FF_PER_UM = 0.2

HERE = Path(__file__).resolve().parent


def pins():
    return (["CLK", "A0", "A1", "A2", "A3", "RE", "WE"] + [f"D{bit}" for bit in range(BITS)]
            + ["SLEEP", "DEEP", "RST_N"] + [f"Q{bit}" for bit in range(BITS)] + ["RDY"])


def top():
    rows = range(WORDS)
    columns = range(BITS)
    line_ff = BITS * COLUMN_PITCH_UM * WIRE_FF_PER_UM
    iso_rows_ff = 4 * TILE_HEIGHT_UM * WIRE_FF_PER_UM
    array_pins = ([f"WWL{r}" for r in rows] + [f"RWL{r}" for r in rows] + [f"WBL{c}" for c in columns]
                  + [f"WBLB{c}" for c in columns] + [f"RBL{c}" for c in columns])
    lines = [
        "* vhr_sram16x16: 16 x 16 retention SRAM macro",
        "* typed out by macro/gen_top.py, edit the generator and not this file",
        "",
        "* one supply at the pins",
        f".subckt vhr_sram16x16 {' '.join(pins())} VDD VSS",
        f"XCORE {' '.join(pins())} VDD VSS VDD VSS VDD vhr_sram16x16_core",
        ".ends vhr_sram16x16",
        "",
        "* the array's own supply and ground, and the header's supply, are ports here so that the leakage bench can",
        "* split them; VDDP is the periphery's switched supply, which the header turns off in deep sleep",
        f".subckt vhr_sram16x16_core {' '.join(pins())} VDD VSS VDDA VSSA VDDH",
        "",
        "* sleep controller, on VDDP",
        "XCTRL CLK RSTI_N SLEEP DEEP RDY_I SLP_I LIGHT_N_I PARK_I DS_SET VDDP VSS vhr_ctrl",
        "",
        "* always-on block and header: DS, ISO, and the isolated drivers of the array's controls and of RDY",
        "XAON SLEEP RST_N DS_SET SLP_I PARK_I LIGHT_N_I RDY_I VDDP DS ISO HDRG SLP PARK LIGHT_N RDY RSTI_N VDD VSS vhr_aon",
        "XPSW VDDP HDRG VDDH VSS vhr_psw",
        "",
        "* row decoder, on VDDP",
        "XDEC A0 A1 A2 A3 RE WE RDY_I CLK " + " ".join([f"RWL{r}" for r in rows] + [f"WWL{r}" for r in rows])
        + " WSTB RSTB LOPEN ISO VDDP VSS vhr_rowdec",
        "",
        "* write drivers: latch and pull-downs on VDDP, bitline pull-ups on VDD",
    ]
    lines += [f"XWD{c} D{c} LOPEN WSTB WBL{c} WBLB{c} VDDP VDD VSS vhr_wdrv" for c in columns]
    lines += ["", "* read columns, on VDDP"]
    lines += [f"XRS{c} RBL{c} LOPEN PARK RSTB Q{c} ISO VDDP VSS vhr_rdsense" for c in columns]
    lines += [
        "",
        "* array",
        f"XARRAY {' '.join(array_pins)} SLP LIGHT_N VDDA VSSA vhr_array",
        "",
        f"* control lines across the columns, estimated at {line_ff:.1f} fF each; ISO also runs down the decoder's 16 rows",
    ]
    lines += [f"C{net} {net} VSS {line_ff:.2f}f" for net in ("LOPEN", "WSTB", "RSTB", "PARK", "SLP", "LIGHT_N")]
    lines += [f"CISO ISO VSS {line_ff + iso_rows_ff:.2f}f"]
    lines += [f"* the controller's outputs to the always-on block and the decoder, about {CTRL_WIRE_UM:g} um each"]
    lines += [f"C{net} {net} VSS {CTRL_WIRE_UM * WIRE_FF_PER_UM:.2f}f" for net in ("RDY_I", "SLP_I", "PARK_I", "LIGHT_N_I", "DS_SET")]
    lines += ["", ".ends vhr_sram16x16_core"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "vhr_sram16x16.sp").write_text(top())
