// -----------------------------------------------------------------------------
// figures.h   figures file reader
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

class FiguresError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Figures {
public:
    // Later files override earlier ones figure by figure.
    void load(const std::string& path);
    void parse(const std::string& text, const std::string& origin);

    bool has(const std::string& name) const;
    std::string word(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;
    std::vector<double> list(const std::string& name, size_t count) const;
    std::vector<double> list_at_least(const std::string& name, size_t count) const;
    std::vector<std::string> names() const;

private:
    struct Entry {
        std::vector<std::string> values;
        std::string where;
    };
    const Entry& entry(const std::string& name) const;
    double convert(const Entry& e, const std::string& name, size_t index) const;

    std::map<std::string, Entry> entries_;
};
