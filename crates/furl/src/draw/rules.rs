//! Rule values the draw stage uses, taken from [`crate::tech::Rules`]
//! (each cites its kit rule in the tech file): Act.c, Gat.d, M1.d, M1.e.

use super::DrawError;
use crate::tech::Tech;

/// Extra rule values (nm; `m1_area` in nm²).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Extra {
    /// Act.c: Activ past a gate on an uncontacted line end.
    pub act_sd_ext: i64,
    /// Gat.d: GatPoly to Activ.
    pub gat_to_act: i64,
    /// M1.d: least Metal1 area (nm²).
    pub m1_area: i128,
    /// M1.e: spacing next to a line wider than `m1_wide_thresh`.
    pub m1_wide_space: i64,
    pub m1_wide_thresh: i64,
}

/// The values, from the tech file's `[rules]` as loaded in [`Tech`].
pub fn extra(t: &Tech) -> Result<Extra, DrawError> {
    let r = &t.rules;
    Ok(Extra {
        act_sd_ext: r.act_sd_ext.0,
        gat_to_act: r.gat_to_act.0,
        m1_area: r.m1_area_nm2,
        m1_wide_space: r.m1_wide_space.0,
        m1_wide_thresh: r.m1_wide_thresh.0,
    })
}
