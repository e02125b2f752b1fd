import os
import re
import unittest

from halver import bench, model
from support import ROOT, Netlists, load_bench

NFET = "sky130_fd_pr__nfet_01v8"

# Each drawn block as extraction writes it: flat, renumbered, fingers merged or one a finger
MERGED = f"""\
.subckt inbuf in_p in_n out_p ib_inbuf vbias_inj vdda vssa
X3 tail ib_inbuf vssa vssa {NFET} w=2 l=0.5 mult=18 m=18
X34 ib_inbuf ib_inbuf vssa vssa {NFET} w=2 l=0.5 mult=2 m=2
C1 ib_inbuf vssa 2.1e-15
.ends inbuf
.subckt ilfd_support pd inj_g vbias_inj vdda vssa
X6 vbias_inj vbias_inj vssa vssa {NFET} w=1.6 l=0.15 mult=3 m=3
C1 vbias_inj vssa 4.4e-15
.ends ilfd_support
.subckt prescaler in_p in_n out_p out_n ib_pre1 ib_pre2 ib_pre3 ib_pre4 vdda vssa
X1 xl1m_track ck1_p xl1m_cs vssa {NFET} w=3 l=0.15 mult=4 m=4
X2 xl1m_hold ck1_n xl1m_cs vssa {NFET} w=3 l=0.15 mult=4 m=4
X3 xl1s_track ck1_n xl1s_cs vssa {NFET} w=3 l=0.15 mult=4 m=4
X4 xl1s_hold ck1_p xl1s_cs vssa {NFET} w=3 l=0.15 mult=4 m=4
X78 ib_pre1 ib_pre1 vssa vssa {NFET} w=2 l=0.5 mult=2 m=2
X158 ib_pre2 ib_pre2 vssa vssa {NFET} w=2 l=0.5 mult=2 m=2
X93 ib_pre3 ib_pre3 vssa vssa {NFET} w=2 l=0.5 mult=2 m=2
X53 ib_pre4 ib_pre4 vssa vssa {NFET} w=2 l=0.5 mult=2 m=2
C1 ck1_p vssa 3.0e-15
.ends prescaler
.subckt cml2cmos in_p in_n out pd ib_c2c vdda vssa
X8 ib_c2c ib_c2c vssa vssa {NFET} w=2 l=0.5
C1 ib_c2c vssa 1.0e-15
.ends cml2cmos
.subckt ilfd_core out_p out_n cs inj_d inj_g cg0 cg1 cg2 cg3 bk0 bk1 bk2 bk3 vssa
X2 inj_d inj_g vssa vssa {NFET} w=4 l=0.15 mult=6 m=6
X7 b0p cg0 b0n vssa {NFET} w=1 l=0.15
X8 b1p cg1 b1n vssa {NFET} w=1 l=0.15
X9 b2p cg2 b2n vssa {NFET} w=1 l=0.15
X10 b3p cg3 b3n vssa {NFET} w=1 l=0.15
C1 out_p vssa 4.0e-14
.ends ilfd_core
"""

# Magic's own netlist of the bias: the reference's four fingers, two of them written swapped
MAGIC_BIAS = f"""\
.subckt bias pd vdda vssa ib_inbuf vbias_inj ib_pre1 ib_pre2 ib_pre3 ib_pre4 ib_c2c
X10 nref nref vssa vssa {NFET} w=2.8 l=0.7
X17 pmirror nref vssa vssa {NFET} w=2.8 l=0.7
X92 vssa nref nref vssa {NFET} w=2.8 l=0.7
X114 vssa nref nref vssa {NFET} w=2.8 l=0.7
X118 nref nref vssa vssa {NFET} w=2.8 l=0.7
C3 nref vssa 5.1e-15
.ends bias
"""


class DeviceLookup(Netlists):
    def test_merged_device(self):
        netlist = self.write(MERGED)
        self.assertEqual(bench.current_probes(netlist, "inbuf", "ib_inbuf", "ib_inbuf", "vssa"),
                         [f"@m.xdut.xinbuf.x34.m{NFET}[id]"])

    def test_fingers_either_way_round(self):
        netlist = self.write(MAGIC_BIAS)
        self.assertEqual(bench.current_probes(netlist, "bias", "nref", "nref", "vssa", instance="xbias"),
                         [f"@m.xbias.{name}.m{NFET}[id]" for name in ("x10", "x92", "x114", "x118")])

    def test_missing_device_fails(self):
        netlist = self.write(MERGED)
        with self.assertRaises(bench.BenchError):
            bench.current_probes(netlist, "inbuf", "ib_inbuf", "ib_inbuf", "vdda")
        with self.assertRaises(bench.BenchError):
            bench.current_probes(netlist, "cml2cmos", "ib_pre1", "ib_pre1", "vssa")

    def test_schematic_where_the_netlist_lacks_the_block(self):
        netlist = self.write(MERGED)
        self.assertEqual(bench.current_probes(netlist, "bias", "nref", "nref", "vssa"),
                         [f"@m.xdut.xbias.xm1.m{NFET}[id]"])

    def test_currents_add(self):
        data = {"a": 1.0, "b": 2.5}
        self.assertEqual(bench.probed_current(data, ["a", "b"]), 3.5)

    def test_device_probe_in_another_block(self):
        netlist = self.write(MERGED)
        self.assertEqual(bench.device_probe(netlist, "prescaler", "xl1m_track", "ck1_p", "vds"),
                         f"@m.xdut.xpre.x1.m{NFET}[vds]")
        with self.assertRaises(bench.BenchError):
            bench.device_probe(netlist, "prescaler", "xl1m.track", "ck1_p", "vds")


class NetLookup(Netlists):
    def test_flat_once_extracted(self):
        netlist = self.write(MERGED)
        self.assertEqual(bench.block_net(netlist, "prescaler", "xl1m.track"), "xdut.xpre.xl1m_track")
        self.assertEqual(bench.block_net(netlist, "prescaler", "ck1_p"), "xdut.xpre.ck1_p")
        self.assertEqual(bench.block_net(netlist, "prescaler", "ib_pre3"), "xdut.xpre.ib_pre3")

    def test_hierarchical_on_the_schematic(self):
        netlist = os.path.join(ROOT, "ip", "prescaler.spice")
        self.assertEqual(bench.block_net(netlist, "prescaler", "xl1s.hold"), "xdut.xpre.xl1s.hold")

    def test_missing_net_fails(self):
        netlist = self.write(MERGED)
        for net in ("xl2m.track", "s1m_p"):
            with self.subTest(net=net):
                with self.assertRaises(bench.BenchError):
                    bench.block_net(netlist, "prescaler", net)


class LockProbes(Netlists):
    def test_extracted_blocks(self):
        lock = load_bench("lock")
        probes = lock.Probes(self.write(MERGED))
        self.assertEqual(probes.lines["ib_pre2"], [f"@m.xdut.xpre.x158.m{NFET}[id]"])
        self.assertEqual(probes.lines["vbias_inj"], [f"@m.xdut.xsupport.x6.m{NFET}[id]"])
        self.assertEqual(probes.lines["ib_c2c"], [f"@m.xdut.xc2c.x8.m{NFET}[id]"])
        self.assertEqual(probes.stressed["clock_xl1s_2"], ("xdut.xpre.xl1s_hold", "xdut.xpre.ck1_p",
                                                           "xdut.xpre.xl1s_cs"))
        self.assertEqual(probes.stressed["bank2"], ("xdut.xcore.b2p", "xdut.cg2", "xdut.xcore.b2n"))
        self.assertIn("v(xdut.xpre.xl1m_track)", probes.vectors)
        self.assertIn(f"@m.xdut.xinbuf.x34.m{NFET}[id]", probes.vectors)

    def test_schematic_blocks(self):
        lock = load_bench("lock")
        probes = lock.Probes(os.path.join(ROOT, "ip", "ilfd_core.spice"))
        self.assertEqual(probes.lines["ib_inbuf"], [f"@m.xdut.xinbuf.xmdio.m{NFET}[id]"])
        self.assertEqual(probes.lines["ib_pre4"], [f"@m.xdut.xpre.xdb4.m{NFET}[id]"])
        self.assertEqual(probes.stressed["clock_xl1m_1"], ("xdut.xpre.xl1m.track", "xdut.xpre.ck1_p",
                                                           "xdut.xpre.xl1m.cs"))

    def test_a_missing_diode_fails(self):
        lock = load_bench("lock")
        with self.assertRaises(bench.BenchError):
            lock.Probes(self.write(MERGED.replace("X93 ib_pre3 ib_pre3", "X93 ib_pre3 ib_pre2")))

    def test_replica(self):
        self.assertEqual(model.replica_probes(self.write(MERGED)), [f"@m.xdut.xsupport.x6.m{NFET}[id]"])
        with self.assertRaises(bench.BenchError):
            model.replica_probes(self.write(MERGED.replace("X6 vbias_inj vbias_inj", "X6 vbias_inj inj_g")))


class Includes(Netlists):
    class Corner:
        vdd = 1.8
        header = "header.spice"
        includes = []

    def includes(self, netlist, includes=()):
        corner = type("Corner", (self.Corner,), {"netlist": netlist, "includes": list(includes)})
        return [line for line in bench.dut_lines(corner, f_in=4.5e9, code=8) if line.startswith(".include")]

    def test_drawn_prescaler_is_not_included_again(self):
        lines = self.includes(self.write(MERGED))
        self.assertNotIn(f".include {ROOT}/ip/prescaler.spice", lines)

    def test_schematic_prescaler_is_included_once(self):
        netlist = os.path.join(ROOT, "ip", "ilfd_core.spice")
        self.assertEqual(self.includes(netlist).count(f".include {ROOT}/ip/prescaler.spice"), 1)
        lines = self.includes(netlist, bench.missing_blocks(netlist))
        self.assertEqual(lines.count(f".include {ROOT}/ip/prescaler.spice"), 1)


class StartupDeck(Netlists):
    def corner(self, netlist):
        return type("Corner", (), {"netlist": netlist, "header": "header.spice"})()

    def test_drawn_bias(self):
        startup = load_bench("startup")
        netlist = self.write(MAGIC_BIAS)
        deck = startup.deck(self.corner(netlist)).splitlines()
        start = deck.index(".control")
        self.assertEqual(deck[start + 1], "set bias_reference = ( " + " ".join(
            f"@m.xbias.{name}.m{NFET}[id]" for name in ("x10", "x92", "x114", "x118")) + " )")
        self.assertEqual(deck[start + 2], "set bias_drawn")
        self.assertEqual(deck[1:3], [".include header.spice", f".include {netlist}"])

    def test_schematic_bias(self):
        startup = load_bench("startup")
        netlist = os.path.join(ROOT, "ip", "bias.spice")
        deck = startup.deck(self.corner(netlist)).splitlines()
        start = deck.index(".control")
        self.assertEqual(deck[start + 1], f"set bias_reference = ( @m.xbias.xm1.m{NFET}[id] )")
        self.assertNotIn("set bias_drawn", deck)
        self.assertEqual(deck[2], f".include {netlist}")

    def test_missing_reference_fails(self):
        startup = load_bench("startup")
        with self.assertRaises(bench.BenchError):
            startup.deck(self.corner(self.write(MAGIC_BIAS.replace("nref nref vssa", "nref pref vssa")
                                                .replace("vssa nref nref", "vssa pref nref"))))


class DeckEstimates(unittest.TestCase):
    """Every estimate in the injection and power-down decks is zeroed by exactly one block's flag."""

    def check(self, name, duts):
        with open(os.path.join(ROOT, "benches", name)) as handle:
            text = handle.read()
        wires = set(re.findall(r"(?m)^(cwire_\w+) ", text))
        control = text[text.index(".control"):]
        zeroed = []
        for flag, body in re.findall(r"(?ms)^  if \$\?(\w+)\n(.*?)^  end$", control):
            names = re.findall(r"foreach wire (.*)", body)
            suffixes = names[0].split() if names else re.findall(r"alter cwire_\{\$dut\}_(\w+) = 0", body)
            zeroed += [f"cwire_{dut}_{suffix}" for dut in duts for suffix in suffixes]
        self.assertEqual(sorted(zeroed), sorted(wires))

    def test_injection(self):
        self.check("injection.sp", ("xpeak", "xshort"))

    def test_powerdown(self):
        self.check("powerdown.sp", ("xdut",))


if __name__ == "__main__":
    unittest.main()
