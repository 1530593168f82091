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
    room_c: float = 27.0
    hot_c: float = 85.0

    # slope trim
    slope_min: int = 0
    slope_max: int = 15
    slope_nominal: int = 8
    slope_probe_codes: tuple = (4, 12)
    # changes per code at 450 mV, chord_per_code_mv and room_per_code_mv of the trim bench on the nominal
    # sample at tt
    chord_per_slope_mv: float = 1.728
    room_per_slope_mv: float = 5.921
    slope_tolerance: float = 0.30
    # the chord is aimed away from zero because a zero 27 to 85 C chord pushes the vertex of the curvature
    # to 56 C, and the best aim moves with the process. Each point pairs vref_untrimmed_mv with chord_best_mv
    # of the trim bench on the nominal sample of ff_hot, tt and ss_cold, from a run with the previous points;
    # with the previous points the nominal samples trimmed to SLOPE 6, 8 and 9 and box TCs of 51, 50 and 49 ppm/C.
    # The target is interpolated between the points.
    chord_points: tuple = ((417.32, 0.636), (448.34, 2.399), (481.87, 2.393))

    # magnitude trim, Vref proportional to mag_offset + mag_step * MAG
    mag_min: int = 0
    mag_max: int = 31
    mag_nominal: int = 13
    mag_offset: float = 0.8535
    mag_step: float = 0.01126

    # readings
    repeat_tolerance_mv: float = 0.3

    # transient readings of the simulated tester
    # a reading is the mean VREF over one window, once the window agrees with the one before within
    # settle_tolerance_mv, a thirtieth of the repeat tolerance. A window holds at least window_points steps.
    window_s: float = 10e-6
    window_points: int = 4
    settle_tolerance_mv: float = 0.01
    settle_windows: int = 50
    # trtol of the transients, None for that of the configuration
    transient_trtol: float | None = None

    # sweeps after trim, each (start, stop, step), the temperatures from the room temperature
    check_supplies: tuple = (1.0, 1.1, 1.2, 1.3)
    supply_sweep: tuple = (1.3, 1.0, -0.1)
    cold_sweep: tuple = (27.0, -40.0, -13.4)
    hot_sweep: tuple = (27.0, 85.0, 11.6)
    tc_supplies: tuple = (1.0, 1.2, 1.3)

    # core branch check
    # the branch current is sensed through R1a and through R2 at the nominal slope code. The net names
    # follow the instance names in tb/trim_fixture.spice and must change with them.
    r1_ohms: float = 336.05e3
    r2_ohms: float = 463.7e3
    r1_nets: tuple = ("xvref.a", "0")
    r2_nets: tuple = ("xvref.a", "xvref.xcore.d2")
    core_current_nominal: float = 1.1e-6
    core_current_fraction: float = 0.5
    # both loops in regulation, tap against a and e against f, so that a false operating point is refused
    loop_nets: tuple = (("xvref.tap", "xvref.a"), ("xvref.e", "xvref.f"))
    loop_error_limit_mv: float = 20.0

    # fixture names
    supply_source: str = "vsource"
    output_node: str = "vref"
    slope_sources: tuple = ("e_slope0", "e_slope1", "e_slope2", "e_slope3")
    mag_sources: tuple = ("e_mag0", "e_mag1", "e_mag2", "e_mag3", "e_mag4")

    def mag_gain(self, code):
        return self.mag_offset + self.mag_step * code

    @property
    def core_probes(self):
        return (CurrentProbe(*self.r1_nets, self.r1_ohms), CurrentProbe(*self.r2_nets, self.r2_ohms))

    @property
    def core_current_minimum(self):
        return self.core_current_nominal * self.core_current_fraction


DESIGN = Design()
