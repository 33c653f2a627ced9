// Corner runs shared by the subcommands

pub fn environment(name: &str) -> Result<String, String> {
    std::env::var(name).map_err(|_| format!("{name} is not set"))
}

pub fn number(name: &str) -> Result<f64, String> {
    let text = environment(name)?;
    text.trim().parse().map_err(|_| format!("{name} = '{text}' is not a number"))
}

/// Runs `work` on every item, at most `jobs` at once, and returns the
/// results in the items' order.
pub fn each<I: Sync, T: Send>(items: &[I], jobs: usize, work: impl Fn(&I) -> T + Sync) -> Vec<T> {
    let mut results: Vec<Option<T>> = (0..items.len()).map(|_| None).collect();
    let next = std::sync::atomic::AtomicUsize::new(0);
    let slots = std::sync::Mutex::new(&mut results);
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(items.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(item) = items.get(index) else { break };
                let result = work(item);
                slots.lock().expect("no thread panicked")[index] = Some(result);
            });
        }
    });
    results.into_iter().map(|r| r.expect("every item ran")).collect()
}

#[cfg(test)]
mod tests {
    use super::each;

    #[test]
    fn results_keep_the_items_order() {
        // the first item finishes last
        let items = [30u64, 1, 10, 2];
        let work = |ms: &u64| {
            std::thread::sleep(std::time::Duration::from_millis(*ms));
            *ms * 2
        };
        assert_eq!(each(&items, 2, work), [60, 2, 20, 4]);
        assert_eq!(each(&items, 0, work), [60, 2, 20, 4]);
        assert!(each(&[] as &[u64], 2, work).is_empty());
    }
}
