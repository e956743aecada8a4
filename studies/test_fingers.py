import unittest

from fingers import FingerError, devices, split_name

NMOS = ("out", "n1", "vss", "vss", "sg13_hv_nmos", "w=10u", "l=1u", "ng=1")
PMOS = ("n1", "fb", "tail_b", "tail_b", "sg13_hv_pmos", "w=10u", "l=0.5u", "ng=1")


class Names(unittest.TestCase):
    def test_device_and_finger(self):
        self.assertEqual(split_name("XM4_1"), ("XM4", 1))
        self.assertEqual(split_name("XMC1P_16"), ("XMC1P", 16))
        self.assertEqual(split_name("XM_2_10"), ("XM_2", 10))

    def test_garbled_names_fail(self):
        for name in ("XM4", "XM4_", "XM4_0", "XM4_01", "XM4_1a", "XM4_-1", "_1", "XM4_1.5"):
            with self.subTest(name=name), self.assertRaisesRegex(FingerError, "not the instance of one finger"):
                split_name(name)


class Devices(unittest.TestCase):
    def test_fingers_gathered_in_order(self):
        found = devices([("XM4_1", NMOS), ("XM2_1", PMOS), ("XM4_2", NMOS), ("XM2_2", PMOS),
                         ("XM4_3", NMOS)])
        self.assertEqual(list(found), ["XM4", "XM2"])
        self.assertEqual(found["XM4"], ["XM4_1", "XM4_2", "XM4_3"])
        self.assertEqual(found["XM2"], ["XM2_1", "XM2_2"])

    def test_one_finger(self):
        self.assertEqual(devices([("XMC1_1", NMOS)]), {"XMC1": ["XMC1_1"]})

    def test_case_does_not_split_a_device(self):
        self.assertEqual(devices([("XM4_1", NMOS), ("xm4_2", NMOS)]), {"XM4": ["XM4_1", "xm4_2"]})

    def test_gap_duplicate_or_late_first_finger_fails(self):
        cases = {
            "a gap": [("XM4_1", NMOS), ("XM4_3", NMOS)],
            "a duplicate": [("XM4_1", NMOS), ("XM4_2", NMOS), ("XM4_2", NMOS)],
            "no first finger": [("XM4_2", NMOS)],
            "out of order": [("XM4_2", NMOS), ("XM4_1", NMOS)],
        }
        for case, instances in cases.items():
            with self.subTest(case=case), self.assertRaisesRegex(FingerError, "fingers of XM4"):
                devices(instances)

    def test_fingers_that_differ_fail(self):
        for changed in (("n2",) + NMOS[1:], NMOS[:4] + ("sg13_hv_pmos",) + NMOS[5:],
                        NMOS[:5] + ("w=5u",) + NMOS[6:], NMOS + ("mm_ok=0",)):
            with self.subTest(changed=changed), self.assertRaisesRegex(FingerError, "but XM4_1 joins"):
                devices([("XM4_1", NMOS), ("XM4_2", changed)])

    def test_garbled_name_among_good_ones_fails(self):
        with self.assertRaisesRegex(FingerError, "XM2 is not"):
            devices([("XM4_1", NMOS), ("XM2", PMOS)])


if __name__ == "__main__":
    unittest.main()
