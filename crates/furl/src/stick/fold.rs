//! Folding: a device wider than the template's finger limit becomes parallel
//! fingers, laid as mirrored stripes around shared drains (Fig. 15.18).
//!
//! ```text
//!   one device, W = 4 x limit          four fingers, drains shared
//!   S |====| D                         S |==| D |==| S |==| D |==| S
//!                                        f0   f1    f2   f3
//!                                      (f1 and f3 are f0 and f2 mirrored)
//! ```

use furl_geom::Dbu;

/// The fingers of one device.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Fold {
    /// Width of each finger; the sum is the device's W exactly.
    pub widths: Vec<Dbu>,
    /// Set when W does not divide evenly (says where the remainder went).
    pub note: Option<String>,
}

/// The number of fingers for a total width `w` with finger limit `limit`:
/// `ceil(w / limit)`, raised to the next even count (so that both outer
/// diffusions are sources and every drain is shared between two fingers)
/// unless that would make a finger narrower than `min_w`.
pub fn finger_count(w: Dbu, limit: Dbu, min_w: Dbu) -> i64 {
    if limit.0 <= 0 || w.0 <= limit.0 {
        return 1;
    }
    let mut nf = w.0 / limit.0 + i64::from(w.0 % limit.0 != 0);
    if nf % 2 == 1 && nf.checked_add(1).is_some_and(|n| w.0 / n >= min_w.0) {
        nf += 1;
    }
    nf
}

/// Split `w` into fingers no wider than `limit` (see [`finger_count`]),
/// every finger a whole number of drawing-grid steps `grid` (`w` itself
/// must be one: the parser checks).  The finger widths sum to `w` exactly;
/// when `w` does not divide evenly the first fingers get one grid step
/// more, and the note says so.
///
/// ```
/// use furl::stick::fold::fold;
/// use furl_geom::Dbu;
/// let f = fold(Dbu(4560), Dbu(1140), Dbu(150), Dbu(5));
/// assert_eq!(f.widths, vec![Dbu(1140); 4]);
/// let f = fold(Dbu(2005), Dbu(1140), Dbu(150), Dbu(5));
/// assert_eq!(f.widths, vec![Dbu(1005), Dbu(1000)]);
/// assert!(f.note.is_some());
/// ```
pub fn fold(w: Dbu, limit: Dbu, min_w: Dbu, grid: Dbu) -> Fold {
    let nf = finger_count(w, limit, min_w);
    if nf <= 1 {
        return Fold { widths: vec![w], note: None };
    }
    let g = grid.0.max(1);
    let base = w.0 / g / nf * g;
    let rem = w.0 / g % nf;
    let widths: Vec<Dbu> = (0..nf).map(|k| Dbu(base + g * i64::from(k < rem))).collect();
    let note = (rem != 0).then(|| {
        format!(
            "W {} µm does not divide into {nf} fingers on the {g} nm grid: fingers 0..{} are {} nm, the others {} nm (sum {} nm exact)",
            w.to_um_string(),
            rem - 1,
            base + g,
            base,
            w.0
        )
    });
    Fold { widths, note }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn even_and_exact() {
        // 2.5 x limit: ceil = 3, raised to 4.
        let f = fold(Dbu(2850), Dbu(1140), Dbu(150), Dbu(5));
        assert_eq!(f.widths.len(), 4);
        assert_eq!(f.widths.iter().map(|d| d.0).sum::<i64>(), 2850);
        assert!(f.widths.iter().all(|d| d.0 <= 1140 && d.0 >= 150));
        // Below the limit: untouched.
        assert_eq!(fold(Dbu(1140), Dbu(1140), Dbu(150), Dbu(5)).widths, vec![Dbu(1140)]);
        // Remainder distributed in grid steps, sum exact.
        let f = fold(Dbu(4565), Dbu(1140), Dbu(150), Dbu(5));
        assert_eq!(f.widths.iter().map(|d| d.0).sum::<i64>(), 4565);
        assert_eq!(f.widths.len(), 6); // ceil(4565/1140) = 5, raised to 6
        assert!(f.widths.iter().all(|d| d.0 % 5 == 0), "{:?}", f.widths);
        assert!(f.note.unwrap().contains("does not divide"));
        // The x16 header: 32 um in 30 fingers of 1.070 / 1.065 um, not 1.067 / 1.066.
        let f = fold(Dbu(32000), Dbu(1100), Dbu(150), Dbu(5));
        assert_eq!((f.widths.len(), f.widths[0], f.widths[29]), (30, Dbu(1070), Dbu(1065)));
    }

    #[test]
    fn odd_kept_when_even_too_narrow() {
        // limit 0.2, min 0.15: W 0.5 -> 3 fingers; 4 would be 0.125 < min.
        assert_eq!(finger_count(Dbu(500), Dbu(200), Dbu(150)), 3);
        // No overflow on absurd widths.
        assert_eq!(finger_count(Dbu(i64::MAX), Dbu(1), Dbu(1)), i64::MAX);
        assert_eq!(finger_count(Dbu(-5), Dbu(1140), Dbu(150)), 1);
    }
}
