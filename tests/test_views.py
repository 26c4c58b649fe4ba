import unittest

from hoappg import views, simulate

LEF = """VERSION 5.7 ;
MACRO blk
  CLASS BLOCK ;
  SIZE 10.000 BY 20.000 ;
  PIN A
    PORT
      LAYER met4 ;
        RECT 0.000 1.000 3.000 3.000 ;
    END
  END A
  PIN Y
    PORT
      LAYER met4 ;
        RECT 7.000 1.000 10.000 3.000 ;
    END
  END Y
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 10.000 20.000 ;
  END
END blk
END LIBRARY
"""

SPICE = ".subckt other P Q\n.ends other\n.subckt blk A\n+ Y w=2\nR1 A Y 1k\n.ends blk\n"


class Parsers(unittest.TestCase):
    def test_lef_pins(self):
        self.assertEqual(views.lef_pins(LEF, "blk"), ["A", "Y"])

    def test_lef_without_the_macro_fails(self):
        with self.assertRaises(views.ViewError):
            views.lef_pins(LEF, "other")

    def test_subckt_ports_with_a_continuation(self):
        self.assertEqual(views.subckt_ports(SPICE, "blk"), ["A", "Y"])

    def test_missing_subckt_fails(self):
        with self.assertRaises(views.ViewError):
            views.subckt_ports(SPICE, "none")

    def test_stub_round_trip(self):
        ports = ["VDD", "VSS", "IN", "OUT"]
        self.assertEqual(views.verilog_ports(views.stub("blk", ports), "blk"), ports)

    def test_port_without_direction_fails(self):
        with self.assertRaises(views.ViewError):
            views.stub("blk", ["VDD", "CLK"])


class BuiltViews(unittest.TestCase):
    """The views that `make views` wrote from the built layout and the netlist."""

    def test_lef_stub_and_netlist_name_the_same_ports(self):
        views_folder = simulate.ROOT / "build" / "views"
        netlist = views.subckt_ports((simulate.ROOT / "spice" / "hoappg.sp").read_text(), "hoappg")
        lef = views.lef_pins((views_folder / "hoappg.lef").read_text(), "hoappg")
        verilog = views.verilog_ports((views_folder / "hoappg.v").read_text(), "hoappg")
        self.assertEqual(len(set(netlist)), len(netlist))
        self.assertEqual(sorted(lef), sorted(netlist))
        self.assertEqual(verilog, netlist)


if __name__ == "__main__":
    unittest.main()
