from dataclasses import dataclass


@dataclass(frozen=True)
class CurrentProbe:
    high: str
    low: str
    ohms: float


@dataclass(frozen=True)
class Design:
    # output
    target_mv: float = 450.0
    limit_low_mv: float = 445.5
    limit_high_mv: float = 454.5
    # wide enough for the untrimmed spread of +-10% process and +-2% mismatch on top of the trim range
    plausible_low_mv: float = 300.0
    plausible_high_mv: float = 600.0

    # trim conditions
    trim_vdd: float = 1.2
    cold_c: float = 27.0
    hot_c: float = 85.0

    # slope trim
    slope_min: int = 0
    slope_max: int = 15
    slope_nominal: int = 8
    slope_probe_codes: tuple = (4, 12)
    # design values at 450 mV, to be replaced by characterization of the transistor circuit
    chord_per_slope_mv: float = 0.47
    v27_per_slope_mv: float = 2.4
    slope_tolerance: float = 0.30
    # the chord is aimed away from zero because a zero 27 to 85 C chord pushes the vertex of the curvature to 56 C
    chord_target_mv: float = 1.0

    # magnitude trim, Vref proportional to mag_offset + mag_step * MAG
    mag_min: int = 0
    mag_max: int = 31
    mag_nominal: int = 13
    mag_offset: float = 0.86
    mag_step: float = 0.01065

    # readings
    repeat_tolerance_mv: float = 0.3

    # sweeps after trim
    check_supplies: tuple = (1.0, 1.1, 1.2, 1.3)
    tc_temperatures: tuple = (-40.0, -20.0, 0.0, 27.0, 45.0, 65.0, 85.0)
    tc_supplies: tuple = (1.0, 1.2, 1.3)

    # core branch check
    # branch B is sensed through R1b to ground and through the whole R2 string to the drain of M2.
    # the net names follow the instance names in tb/trim_fixture.spice and must change with them.
    r1_ohms: float = 500e3
    r2_ohms: float = 150e3
    r1b_nets: tuple = ("xvref.xcore.b", "0")
    r2_nets: tuple = ("xvref.xcore.b", "xvref.xcore.d2")
    core_current_nominal: float = 1.0e-6
    core_current_fraction: float = 0.5

    # fixture names
    supply_source: str = "vsource"
    output_node: str = "vref"
    slope_sources: tuple = ("e_slope0", "e_slope1", "e_slope2", "e_slope3")
    mag_sources: tuple = ("e_mag0", "e_mag1", "e_mag2", "e_mag3", "e_mag4")

    def mag_gain(self, code):
        return self.mag_offset + self.mag_step * code

    @property
    def core_probes(self):
        return (CurrentProbe(*self.r1b_nets, self.r1_ohms), CurrentProbe(*self.r2_nets, self.r2_ohms))

    @property
    def core_current_minimum(self):
        return self.core_current_nominal * self.core_current_fraction


DESIGN = Design()
