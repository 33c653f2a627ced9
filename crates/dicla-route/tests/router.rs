use std::collections::BTreeMap;

use dicla_geom::{Layer, Rect};
use dicla_route::{Board, Grid, NetSpec, Node, Router, SpaceRules, Terminal, UNOWNED};

const PITCH: i64 = 340;
const WIDTH: i64 = 170;

/// An li1 grid whose pitch is exactly one wire plus one space, so a wire
/// may run next to any drawn square but never through it.
fn grid(columns: i64, rows: i64) -> Grid {
    Grid {
        x_step: PITCH,
        y_step: PITCH,
        columns: (0, columns - 1),
        li1_rows: (0, rows - 1),
        met1_rows: (0, rows - 1),
        met1_row_parity: 0,
        met1_column_parity: 0,
        li1_width: WIDTH,
        met1_width: 140,
        mcon_size: 170,
        mcon_pad: (290, 230),
    }
}

fn square(m: i64, j: i64) -> Rect {
    Rect::centred(m * PITCH, j * PITCH, WIDTH, WIDTH)
}

/// A board drawn from a map, top row first. '#' is a square of no net, a
/// lowercase letter a terminal of that net and an uppercase letter a plain
/// square of it. Net i is the i-th letter of `names`.
fn board(map: &[&str], names: &str) -> (Grid, Board, Vec<NetSpec>) {
    let rows = map.len() as i64;
    let columns = map[0].len() as i64;
    let mut space = BTreeMap::new();
    space.insert(Layer::Li1, 170);
    let mut board = Board::new(SpaceRules { space });
    let mut nets: Vec<NetSpec> = names
        .chars()
        .map(|c| NetSpec {
            name: c.to_string(),
            terminals: Vec::new(),
            li1_only: true,
        })
        .collect();
    for (row, text) in map.iter().enumerate() {
        assert_eq!(text.len() as i64, columns, "ragged map");
        let j = rows - 1 - row as i64;
        for (m, c) in text.chars().enumerate() {
            let m = m as i64;
            let owner = match c {
                '.' => continue,
                '#' => UNOWNED,
                letter => names
                    .find(letter.to_ascii_lowercase())
                    .unwrap_or_else(|| panic!("net {letter} is not in '{names}'")),
            };
            board.add(Layer::Li1, square(m, j), owner);
            if c.is_ascii_lowercase() {
                nets[owner].terminals.push(Terminal {
                    name: format!("{c} at ({m}, {j})"),
                    fixed: vec![Node::li1(m, j)],
                    ..Default::default()
                });
            }
        }
    }
    (grid(columns, rows), board, nets)
}

/// True when the li1 shapes of a net join every one of its terminals.
fn connected(board: &Board, net: usize, spec: &NetSpec) -> bool {
    let shapes: Vec<Rect> = board
        .shapes()
        .iter()
        .filter(|(layer, _, owner)| *layer == Layer::Li1 && *owner == net)
        .map(|(_, rect, _)| *rect)
        .collect();
    let joined = |a: &Rect, b: &Rect| {
        let x = a.x1.min(b.x1) - a.x0.max(b.x0);
        let y = a.y1.min(b.y1) - a.y0.max(b.y0);
        (x >= 0 && y > 0) || (x > 0 && y >= 0)
    };

    // flood from the first shape
    let mut reached = vec![false; shapes.len()];
    let mut stack = vec![0];
    reached[0] = true;
    while let Some(i) = stack.pop() {
        for k in 0..shapes.len() {
            if !reached[k] && joined(&shapes[i], &shapes[k]) {
                reached[k] = true;
                stack.push(k);
            }
        }
    }
    spec.terminals.iter().all(|terminal| {
        terminal.fixed.iter().all(|node| {
            let pad = square(node.m, node.j);
            shapes
                .iter()
                .zip(&reached)
                .any(|(rect, r)| *r && rect.contains(&pad))
        })
    })
}

#[test]
fn walled_in_net_fails() {
    let map = [
        ".........",
        ".WWWWW...",
        ".W...W...",
        ".W.a.W.a.",
        ".W...W...",
        ".WWWWW...",
        ".........",
    ];
    let (grid, base, nets) = board(&map, "aw");
    let error = Router::new(&grid)
        .route_all(&base, &nets, vec![1, 0])
        .unwrap_err();
    assert_eq!(error.net, "a");
    assert!(error.message.contains("cannot reach"), "{error}");

    let open: Vec<String> = map.iter().map(|row| row.replace('W', ".")).collect();
    let open: Vec<&str> = open.iter().map(String::as_str).collect();
    let (grid, base, nets) = board(&open, "aw");
    let routed = Router::new(&grid)
        .route_all(&base, &nets, vec![1, 0])
        .unwrap();
    assert!(connected(&routed.board, 0, &nets[0]));
}

#[test]
fn blocked_net_moves_first() {
    // a runs straight along its row unless b already holds the crossing,
    // and b has no other way from its upper terminal to its lower one
    let map = [
        ".........",
        ".###.###.",
        ".###b###.",
        "a.......a",
        "####.####",
        "####b####",
    ];
    let (grid, base, nets) = board(&map, "ab");
    let router = Router::new(&grid);

    let routed = router.route_all(&base, &nets, vec![0, 1]).unwrap();
    assert!(routed.attempts > 1, "{} attempts", routed.attempts);
    assert_eq!(routed.order, [1, 0]);
    assert!(connected(&routed.board, 0, &nets[0]));
    assert!(connected(&routed.board, 1, &nets[1]));
    assert_eq!(routed.board.violations(), Vec::<String>::new());

    let direct = router.route_all(&base, &nets, vec![1, 0]).unwrap();
    assert_eq!(direct.attempts, 1);
}

#[test]
fn connectivity_check_sees_a_gap() {
    let (_, base, nets) = board(&["a.a"], "a");
    assert!(!connected(&base, 0, &nets[0]));
}
