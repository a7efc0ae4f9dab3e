//! IHP SG13G2 layers, stack and the design rules that the primitives draw to.

pub mod ladder;
pub mod line;

pub type Layer = (i16, i16);

// LAYERS
pub const ACTIV: Layer = (1, 0);
pub const GATPOLY: Layer = (5, 0);
pub const PSD: Layer = (14, 0);
pub const CONT: Layer = (6, 0);
pub const METAL1: Layer = (8, 0);
pub const METAL1_PIN: Layer = (8, 2);
pub const METAL1_TEXT: Layer = (8, 25);
pub const METAL1_SLIT: Layer = (8, 24);
pub const VIA1: Layer = (19, 0);
pub const METAL2: Layer = (10, 0);
pub const METAL2_PIN: Layer = (10, 2);
pub const METAL2_TEXT: Layer = (10, 25);
pub const VIA2: Layer = (29, 0);
pub const METAL3: Layer = (30, 0);
pub const VIA3: Layer = (49, 0);
pub const METAL4: Layer = (50, 0);
pub const VIA4: Layer = (66, 0);
pub const METAL5: Layer = (67, 0);
pub const TOPVIA1: Layer = (125, 0);
pub const TOPVIA2: Layer = (133, 0);
pub const TOPMETAL1: Layer = (126, 0);
pub const TOPMETAL1_PIN: Layer = (126, 2);
pub const TOPMETAL1_TEXT: Layer = (126, 25);
pub const METAL3_PIN: Layer = (30, 2);
pub const METAL3_TEXT: Layer = (30, 25);
pub const METAL5_PIN: Layer = (67, 2);
pub const METAL5_TEXT: Layer = (67, 25);
pub const MIM: Layer = (36, 0);
pub const TOPMETAL2: Layer = (134, 0);
pub const TOPMETAL2_PIN: Layer = (134, 2);
pub const TOPMETAL2_TEXT: Layer = (134, 25);
pub const IND: Layer = (27, 0);
pub const IND_PIN: Layer = (27, 2);
pub const IND_TEXT: Layer = (27, 25);
pub const TEXT: Layer = (63, 0);
pub const NO_RCX: Layer = (148, 0);

/// Fill blockage on Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2.
pub const NO_FILL: [Layer; 9] = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)];

pub const LEF_METAL1: &str = "Metal1";
pub const LEF_METAL2: &str = "Metal2";
pub const LEF_METAL3: &str = "Metal3";
pub const LEF_TOPMETAL2: &str = "TopMetal2";
pub const LEF_METAL4: &str = "Metal4";
pub const LEF_METAL5: &str = "Metal5";
pub const LEF_TOPMETAL1: &str = "TopMetal1";

/// The datatype of pin shapes; the device cells carry their own, which no port of a primitive is.
pub const PIN_DATATYPE: i16 = 2;

// STACK
// Typical values of the kit's interconnect technology file.
pub const TOPMETAL2_THICKNESS_UM: f64 = 3.0;
pub const TOPMETAL2_SHEET_OHM: f64 = 0.011;
pub const METAL1_THICKNESS_UM: f64 = 0.42;
pub const METAL1_SHEET_OHM: f64 = 0.110;
pub const OXIDE_PERMITTIVITY: f64 = 4.1;

/// Nitride over TopMetal2 (nitTop); the oxide beside the strip reaches its top (oxTopMetal2).
pub const COVER_THICKNESS_UM: f64 = 0.4;
pub const COVER_PERMITTIVITY: f64 = 6.6;

/// Metal1 top to TopMetal2 bottom: ox1 to oxTopMetal1 (10.15 um) less the Metal1 thickness.
pub const PLANE_HEIGHT_UM: f64 = 9.73;

// RULES
pub const DBU_PER_UM: f64 = 1000.0;
pub const SIZE_GRID_UM: f64 = 0.01; // step of the PCells' w and l
pub const TOPMETAL2_MIN_WIDTH_UM: f64 = 2.0; // TM2.a
pub const TOPMETAL2_MIN_SPACE_UM: f64 = 2.0; // TM2.b
pub const TOPMETAL2_WIDE_SPACE_UM: f64 = 5.0; // TM2.bR
pub const TOPMETAL2_WIDE_WIDTH_UM: f64 = 5.0;
pub const TOPMETAL2_WIDE_RUN_UM: f64 = 50.0;
pub const SLIT_WIDTH_UM: f64 = 2.8; // Slt.a
pub const SLIT_LENGTH_UM: f64 = 10.0; // under Slt.b
pub const SLIT_PITCH_UM: f64 = 14.0;
pub const SLIT_ENCLOSURE_UM: f64 = 1.0; // Slt.f
pub const CONT_SIZE_UM: f64 = 0.16; // Cnt.a
pub const CONT_PITCH_UM: f64 = 0.36; // Cnt.a + Cnt.b
pub const ACTIV_CONT_ENCLOSURE_UM: f64 = 0.07; // Cnt.c
pub const PSD_ACTIV_ENCLOSURE_UM: f64 = 0.1; // over pSD.c1
pub const RING_MIN_WIDTH_UM: f64 = 0.3;
pub const GATPOLY_ACTIV_SPACE_UM: f64 = 0.07; // Gat.d
pub const GATPOLY_CONT_ENCLOSURE_UM: f64 = 0.07; // Cnt.d
pub const CONT_GATPOLY_ACTIV_SPACE_UM: f64 = 0.14; // Cnt.e
pub const METAL1_MIN_SPACE_UM: f64 = 0.18; // M1.b
pub const METAL1_WIDE_SPACE_UM: f64 = 0.22; // M1.e
pub const METAL1_MIN_AREA_UM2: f64 = 0.09; // M1.d
pub const METAL2_MIN_AREA_UM2: f64 = 0.144; // M2.d
pub const VIA_SIZE_UM: f64 = 0.19; // V1.a
pub const VIA_SPACE_UM: f64 = 0.22; // V1.b
pub const VIA_MIN_ENCLOSURE_UM: f64 = 0.01; // V1.c
pub const VIA_ENCLOSURE_UM: f64 = 0.05; // V1.c1, Vn.c1, M2.c1
pub const PSD_NACTIV_SPACE_UM: f64 = 0.18; // pSD.d
pub const LATCH_UP_REACH_UM: f64 = 20.0; // LU.b
pub const METAL1_CONT_ENDCAP_UM: f64 = 0.05; // M1.c1
pub const VIA_ARRAY_MAX_ROWS: i64 = 3; // under V1.b1, which widens the space in arrays over 3 x 3
pub const MIM_MAX_AREA_UM2: f64 = 5625.0; // MIM.g
pub const RPPD_MIN_WIDTH_UM: f64 = 0.5; // Rppd.a
pub const RPPD_MIN_LENGTH_UM: f64 = 0.5; // Rppd.e
pub const METALN_MIN_WIDTH_UM: f64 = 0.2; // Mn.a
pub const METALN_WIDE_SPACE_UM: f64 = 0.24; // Mn.e
pub const TOPMETAL1_MIN_WIDTH_UM: f64 = 1.64; // TM1.a
pub const MIM_SPACE_UM: f64 = 0.6; // Mim.b
pub const MIM_METAL5_ENCLOSURE_UM: f64 = 0.6; // Mim.c
pub const SALBLOCK_SPACE_UM: f64 = 0.42; // Sal.b

/// Rounds a length in um to the database grid.
pub fn dbu(um: f64) -> i64 {
    (um * DBU_PER_UM).round() as i64
}

/// Whether a length in um is a whole number of grid steps.
pub fn on_grid(um: f64, grid_um: f64) -> bool {
    let steps = um / grid_um;
    (steps - steps.round()).abs() < 1e-6
}
