//! Rule values the draw stage needs beyond [`crate::tech::Rules`], read from
//! the same `[rules]` table of the tech file (each entry there cites its
//! kit rule): Act.c, Gat.d, M1.d, M1.e.

use furl_geom::Dbu;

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

/// Read the extra values from `t.file`.
pub fn extra(t: &Tech) -> Result<Extra, DrawError> {
    let err = |m: String| DrawError::Unsupported { cell: t.file.display().to_string(), msg: m };
    let text = std::fs::read_to_string(&t.file).map_err(|e| err(format!("cannot read: {e}")))?;
    let v: toml::Value = toml::from_str(&text).map_err(|e| err(e.to_string()))?;
    let get = |k: &str| -> Result<i64, DrawError> {
        let s = v
            .get("rules")
            .and_then(|r| r.get(k))
            .and_then(|e| e.get("um"))
            .and_then(|u| u.as_str())
            .ok_or_else(|| err(format!("[rules] {k}: missing")))?;
        Dbu::from_um_str(s).map(|d| d.0).map_err(|e| err(format!("[rules] {k}: {e}")))
    };
    Ok(Extra {
        act_sd_ext: get("act_sd_ext")?,
        gat_to_act: get("gat_to_act")?,
        // written in µm² as if µm: 0.09 -> 90 "nm" -> 90 000 nm²
        m1_area: get("m1_area_nm2")? as i128 * 1000,
        m1_wide_space: get("m1_wide_space")?,
        m1_wide_thresh: get("m1_wide_thresh")?,
    })
}
