// -----------------------------------------------------------------------------
// figures.cpp   figures file reader
// -----------------------------------------------------------------------------
#include "figures.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

void Figures::load(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw FiguresError("figures file " + path + " cannot be read");
    std::stringstream text;
    text << in.rdbuf();
    parse(text.str(), path);
}

void Figures::parse(const std::string& text, const std::string& origin)
{
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        std::string name;
        if (!(fields >> name))
            continue;
        Entry e;
        e.where = origin + ":" + std::to_string(number);
        std::string value;
        while (fields >> value)
            e.values.push_back(value);
        if (e.values.empty())
            throw FiguresError(e.where + ": figure " + name + " has no value");
        entries_[name] = e;
    }
}

bool Figures::has(const std::string& name) const
{
    return entries_.count(name) != 0;
}

const Figures::Entry& Figures::entry(const std::string& name) const
{
    auto it = entries_.find(name);
    if (it == entries_.end())
        throw FiguresError("figure " + name + " is missing");
    return it->second;
}

double Figures::convert(const Entry& e, const std::string& name, size_t index) const
{
    const std::string& text = e.values.at(index);
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw FiguresError(e.where + ": figure " + name + " value " + std::to_string(index + 1) +
                           " is not a number: '" + text + "'");
    return value;
}

std::string Figures::word(const std::string& name) const
{
    const Entry& e = entry(name);
    if (e.values.size() != 1)
        throw FiguresError(e.where + ": figure " + name + " must be one word");
    return e.values[0];
}

double Figures::number(const std::string& name) const
{
    return list(name, 1)[0];
}

double Figures::number_or(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

std::vector<double> Figures::list(const std::string& name, size_t count) const
{
    const Entry& e = entry(name);
    if (e.values.size() != count)
        throw FiguresError(e.where + ": figure " + name + " has " + std::to_string(e.values.size()) +
                           " values, " + std::to_string(count) + " expected");
    std::vector<double> out;
    for (size_t i = 0; i < count; ++i)
        out.push_back(convert(e, name, i));
    return out;
}

std::vector<double> Figures::list_at_least(const std::string& name, size_t count) const
{
    const Entry& e = entry(name);
    if (e.values.size() < count)
        throw FiguresError(e.where + ": figure " + name + " has " + std::to_string(e.values.size()) +
                           " values, at least " + std::to_string(count) + " expected");
    std::vector<double> out;
    for (size_t i = 0; i < e.values.size(); ++i)
        out.push_back(convert(e, name, i));
    return out;
}

std::vector<std::string> Figures::names() const
{
    std::vector<std::string> out;
    for (const auto& kv : entries_)
        out.push_back(kv.first);
    return out;
}
