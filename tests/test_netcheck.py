import unittest

from falbuck.netcheck import NetlistError, check

GOOD = """** sch_path: xschem/inv.sch
**.subckt inv A Y VDD VSS
*.ipin A
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
**.ends
.end
"""


class NetcheckTest(unittest.TestCase):
    def test_good_netlist_gives_ports(self):
        self.assertEqual(check(GOOD, "inv"), ["A", "Y", "VDD", "VSS"])

    def test_unlabelled_net_fails(self):
        with self.assertRaisesRegex(NetlistError, "net3"):
            check(GOOD.replace("XM2 Y A", "XM2 net3 A"), "inv")

    def test_wrong_cell_name_fails(self):
        with self.assertRaisesRegex(NetlistError, "called inv"):
            check(GOOD, "nand2")

    def test_cut_off_netlist_fails(self):
        with self.assertRaisesRegex(NetlistError, "cut off"):
            check(GOOD.split("**.ends")[0], "inv")

    def test_missing_subcircuit_fails(self):
        with self.assertRaisesRegex(NetlistError, "XG1"):
            check(GOOD.replace("**.ends", "*  XG1 -  logic_nand2  IS MISSING !!!!\n**.ends"), "inv")

    def test_empty_text_fails(self):
        with self.assertRaises(NetlistError):
            check("", "inv")


if __name__ == "__main__":
    unittest.main()
