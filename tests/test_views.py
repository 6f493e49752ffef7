import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("views", ROOT / "layout" / "views.py")
views = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(views)

PINS = {"vdd": ("inout", "power"), "vout": ("output", "signal"), "vss": ("inout", "ground")}

LEF = """MACRO cell
  CLASS BLOCK ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0 0 1 1 ;
    END
  END vdd
  PIN vout
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2 0 3 1 ;
    END
  END vout
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 4 0 5 1 ;
    END
  END vss
  OBS
      LAYER met1 ;
        RECT 0 0 9 9 ;
  END
END cell
"""


def test_ports_come_from_the_named_subcircuit():
    text = ".subckt other a b\n.ends\n.subckt cell vdd vout vss\n.ends cell\n"
    assert views.subcircuit_ports(text, "cell") == ["vdd", "vout", "vss"]
    with pytest.raises(ValueError, match="no .subckt"):
        views.subcircuit_ports(text, "missing")


def test_blackbox_keeps_the_port_order_and_directions():
    text = views.blackbox("cell", ["vss", "vout", "vdd"], PINS)
    assert "module cell (\n    inout vss,\n    output vout,\n    inout vdd\n);\nendmodule" in text


def test_blackbox_refuses_a_pin_table_that_differs():
    with pytest.raises(ValueError, match="vin"):
        views.blackbox("cell", ["vdd", "vin", "vout", "vss"], PINS)


def test_the_pin_table_matches_swaref():
    ports = views.subcircuit_ports((ROOT / "netlist" / "swaref.spice").read_text(), "swaref")
    assert list(views.PINS) == ports


def test_a_complete_lef_passes():
    views.check_lef(LEF, "cell", PINS)


@pytest.mark.parametrize("old, new", [("    DIRECTION OUTPUT ;\n", ""), ("USE GROUND", "USE SIGNAL"),
                                      ("  PIN vout\n", "  PIN vref\n"), ("  OBS\n", "")])
def test_a_lef_short_of_a_pin_or_obstruction_fails(old, new):
    with pytest.raises(RuntimeError):
        views.check_lef(LEF.replace(old, new), "cell", PINS)
